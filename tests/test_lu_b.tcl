# ---------------------------------------------------------------------------
# test_lu_b.tcl
# LU.b check on test layouts and built tilings
# ---------------------------------------------------------------------------

set scratch [file join $root build test_lu_b]
file delete -force $scratch

# Test layout in its own folder; options are NAME=VALUE words.
proc ::test::lu_b_layout {folder areas args} {
    variable root
    set out [file join $root build test_lu_b $folder case.gds]
    file mkdir [file dirname $out]
    set command [list $::env(PYTHON_EXE) [file join $root tests cases lu_b_layout.py] out=$out areas=$areas {*}$args]
    lassign [run_command {*}$command] status output
    expect {$status == 0 && [file exists $out]} "test layout not written: $output"
    return $out
}

# Check with NAME=VALUE words as given.
proc ::test::lu_b_check {args} {
    variable root
    return [run_command $::env(PYTHON_EXE) [file join $root checks lu_b.py] {*}$args]
}

proc ::test::lu_b_case {folder areas args} {
    return [lu_b_check gds=[lu_b_layout $folder $areas {*}$args] cell=lu_b_case]
}

proc ::test::lu_b_passes {result} {
    lassign $result status output
    expect {$status == 0} "exit status $status, not 0: $output"
    expect {[string match "lu_b: *: PASS, *" $output]} "no pass line: $output"
}

# Require a failure that names exactly the given N+ boxes.
proc ::test::lu_b_fails {result boxes {fragment ""}} {
    lassign $result status output
    expect {$status == 1} "exit status $status, not 1: $output"
    expect {[string match "lu_b: lu_b_case: FAIL, *" $output]} "no fail line: $output"
    set named [regexp -all -line {^  N\+ area \(} $output]
    expect {$named == [llength $boxes]} "$named areas named, not [llength $boxes]: $output"
    foreach box $boxes {
        expect {[string first "N+ area $box um" $output] >= 0} "area $box not named: $output"
    }
    if {$fragment ne ""} {
        expect {[string first $fragment $output] >= 0} "output lacks '$fragment': $output"
    }
}

# ---------------------------------------------------------------------------
# Distance along the axes
# ---------------------------------------------------------------------------

case "LU.b passes an N+ area at 19.9 um" {
    lu_b_passes [lu_b_case axis_19.9 19.9]
}

case "LU.b passes an N+ area at exactly 20 um" {
    lu_b_passes [lu_b_case axis_20 20]
}

case "LU.b fails an N+ area at 20.1 um and names it" {
    lu_b_fails [lu_b_case axis_20.1 20.1] {{(24.100, -0.500; 25.100, 0.500)}}
}

# The second area in the file lies above the tie, the first to its right.
foreach {areas box} {
    {5 20.1} {(-0.500, 24.100; 0.500, 25.100)}
    {20.1 5} {(24.100, -0.500; 25.100, 0.500)}
} {
    case "LU.b names only the far area of '$areas' um" {
        lu_b_fails [lu_b_case "two_[join $areas _]" $areas] [list $box] "1 of 2 N+ areas"
    }
}

# ---------------------------------------------------------------------------
# What counts as N+ and as a tie
# ---------------------------------------------------------------------------

case "LU.b leaves an N+ area under NWell unjudged" {
    lu_b_passes [lu_b_case nwell 20.1 nwell=1]
}

case "LU.b takes Activ under pSD for no N+" {
    set result [lu_b_case psd 20.1 psd=1]
    lu_b_passes $result
    expect {[string first "no N+ area" [lindex $result 1]] >= 0} "no N+ not stated: [lindex $result 1]"
}

case "LU.b takes a tie without Cont for no tie" {
    lu_b_fails [lu_b_case uncontacted 19.9 uncontacted=1] \
        {{(23.900, -0.500; 24.900, 0.500)}} "no contacted substrate tie"
}

# ---------------------------------------------------------------------------
# Euclidean distance on a diagonal
# ---------------------------------------------------------------------------

# Each corner lies round(d / sqrt 2, 1 nm) from the tie corner in x and y.
case "LU.b passes an N+ corner at 19.9 um on a diagonal" {
    lu_b_passes [lu_b_case diagonal_19.9 19.9 diagonal=1]
}

case "LU.b fails an N+ corner at 20.1 um on a diagonal" {
    lu_b_fails [lu_b_case diagonal_20.1 20.1 diagonal=1] {{(18.213, 18.213; 19.213, 19.213)}}
}

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

case "LU.b refuses a missing GDS" {
    script_refused [lu_b_check gds=[file join $scratch missing none.gds] cell=lu_b_case] "cannot read"
}

case "LU.b refuses a garbled GDS" {
    set path [garbled_file [file join $scratch garbled garbled.gds] "not a layout"]
    script_refused [lu_b_check gds=$path cell=lu_b_case] "cannot read"
}

case "LU.b refuses a missing cell" {
    set path [lu_b_layout missing_cell 19.9]
    script_refused [lu_b_check gds=$path cell=no_such_cell] "no cell no_such_cell"
}

case "LU.b refuses a missing parameter" {
    set path [lu_b_layout missing_parameter 19.9]
    script_refused [lu_b_check cell=lu_b_case] "no gds given"
    script_refused [lu_b_check gds=$path] "no cell given"
}

# ---------------------------------------------------------------------------
# Build step form and built tilings
# ---------------------------------------------------------------------------

# The build step wants a report on a pass only.
case "LU.b writes a report only for a passing cell" {
    foreach {folder areas status} {report_pass 19.9 0 report_fail 20.1 1} {
        set path [lu_b_layout $folder $areas]
        set report [file join [file dirname $path] case.lu_b]
        lassign [lu_b_check gds=$path cell=lu_b_case report=$report] code output
        expect {$code == $status} "$folder: exit status $code, not $status: $output"
        expect {[file exists $report] == ($status == 0)} "$folder: report [expr {$status ? {written} : {missing}}]"
    }
}

case "LU.b passes every built tiling" {
    set paths [lsort [glob -nocomplain [file join $root build gds *.gds]]]
    expect {[llength $paths] > 0} "no built tilings in build/gds; run make first"
    foreach path $paths {
        set name [file rootname [file tail $path]]
        lassign [lu_b_check gds=$path cell=$name] status output
        expect {$status == 0} "$name: exit status $status: $output"
        expect {[string match "lu_b: $name: PASS, *" $output]} "$name: no pass line: $output"
    }
}
