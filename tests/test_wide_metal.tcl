# ---------------------------------------------------------------------------
# test_wide_metal.tcl
# Wide-metal check on test layouts and built tilings
# ---------------------------------------------------------------------------

set scratch [file join $root build test_wide_metal]
file delete -force $scratch

# Test layout in its own folder; options are NAME=VALUE words.
proc ::test::wide_metal_layout {folder layer width gap run args} {
    variable root
    set out [file join $root build test_wide_metal $folder case.gds]
    file mkdir [file dirname $out]
    set command [list $::env(PYTHON_EXE) [file join $root tests cases wide_metal_layout.py] out=$out \
        layer=[string tolower $layer] width=$width gap=$gap run=$run {*}$args]
    lassign [run_command {*}$command] status output
    expect {$status == 0 && [file exists $out]} "test layout not written: $output"
    return $out
}

# Check with NAME=VALUE words as given.
proc ::test::wide_metal_check {args} {
    variable root
    return [run_command $::env(PYTHON_EXE) [file join $root checks wide_metal.py] {*}$args]
}

proc ::test::wide_metal_case {folder layer width gap run args} {
    return [wide_metal_check gds=[wide_metal_layout $folder $layer $width $gap $run {*}$args] cell=wide_metal_case]
}

proc ::test::wide_metal_passes {result} {
    lassign $result status output
    expect {$status == 0} "exit status $status, not 0: $output"
    expect {[string match "wide_metal: *: PASS, *" $output]} "no pass line: $output"
}

# Require a failure that names exactly the given places, each as
# "LAYER (BOX) um: space GAP um under LIMIT um".
proc ::test::wide_metal_fails {result places} {
    lassign $result status output
    expect {$status == 1} "exit status $status, not 1: $output"
    expect {[string match "wide_metal: wide_metal_case: FAIL, *" $output]} "no fail line: $output"
    set named [regexp -all -line {^  \S+ \(} $output]
    expect {$named == [llength $places]} "$named places named, not [llength $places]: $output"
    foreach place $places {
        expect {[string first "  $place" $output] >= 0} "'$place' not named: $output"
    }
}

# The neighbour above a line of length run + 1 faces it from x = 1 um.
proc ::test::wide_metal_place {layer width gap run limit} {
    set box [format "(1.000, %.3f; %.3f, %.3f)" $width [expr {1 + $run}] [expr {$width + $gap}]]
    return "$layer $box um: space [format %.3f $gap] um under $limit um"
}

# value in um moved by a number of nm
proc ::test::wide_metal_shift {value nm} {
    return [format %.3f [expr {$value + $nm * 0.001}]]
}

# ---------------------------------------------------------------------------
# Limits of the four rules
# ---------------------------------------------------------------------------

# Limit cases take a line 5 nm wider than the rule's width and a run 5 nm
# over its run (long). Metal1 takes a run of 0.5 um, which the kit's M1.e
# allows.
foreach {layer space width run long} {
    Metal1      0.22   0.3   0    0.5
    Metal2      0.24   0.39  1    1.005
    Metal3      0.6    10    10   10.005
    TopMetal2   5      5     50   50.005
} {
    set wide [wide_metal_shift $width 5]
    set short [wide_metal_shift $space -5]
    set tag [string tolower $layer]

    case "wide_metal passes $layer at exactly $space um" {
        wide_metal_passes [wide_metal_case ${tag}_at_limit $layer $wide $space $long]
    }

    case "wide_metal fails $layer at $short um and names it" {
        wide_metal_fails [wide_metal_case ${tag}_past_limit $layer $wide $short $long] \
            [list [wide_metal_place $layer $wide $short $long $space]]
    }

    case "wide_metal passes a $layer line exactly $width um wide at $short um" {
        wide_metal_passes [wide_metal_case ${tag}_width $layer $width $short $long]
    }

    if {$run > 0} {
        case "wide_metal passes $layer at $short um over a run of exactly $run um" {
            wide_metal_passes [wide_metal_case ${tag}_run $layer $wide $short $run]
        }
    }
}

# Rules 2 and 3 name the same values on every layer they cover.
case "wide_metal fails Metal4 and Metal5 as Metal2, Metal1 and Metal5 as Metal3" {
    foreach {layer space width run} {
        Metal4  0.24  0.395   1.005
        Metal5  0.24  0.395   1.005
        Metal1  0.6   10.005  10.005
        Metal5  0.6   10.005  10.005
    } {
        set short [wide_metal_shift $space -5]
        wide_metal_fails [wide_metal_case [string tolower $layer]_$space $layer $width $short $run] \
            [list [wide_metal_place $layer $width $short $run $space]]
    }
}

# ---------------------------------------------------------------------------
# Run, notches and several violations
# ---------------------------------------------------------------------------

case "wide_metal fails Metal1 over a run of 5 nm" {
    wide_metal_fails [wide_metal_case metal1_run_5nm Metal1 0.305 0.215 0.005] \
        [list [wide_metal_place Metal1 0.305 0.215 0.005 0.22]]
}

case "wide_metal passes Metal1 corner to corner" {
    wide_metal_passes [wide_metal_case metal1_corner Metal1 0.305 0.215 0]
}

case "wide_metal fails a notch of 0.235 um in one Metal2 polygon" {
    wide_metal_fails [wide_metal_case notch_past_limit Metal2 0.395 0.235 1.005 joined=1] \
        [list [wide_metal_place Metal2 0.395 0.235 1.005 0.24]]
}

case "wide_metal passes a notch of exactly 0.24 um in one Metal2 polygon" {
    wide_metal_passes [wide_metal_case notch_at_limit Metal2 0.395 0.24 1.005 joined=1]
}

# Both lines are wide, so each is judged against the other at one place.
case "wide_metal names two wide Metal2 lines at 0.235 um once" {
    wide_metal_fails [wide_metal_case two_wide Metal2 0.395 0.235 1.005 neighbour=0.395] \
        [list [wide_metal_place Metal2 0.395 0.235 1.005 0.24]]
}

# The first neighbour in the file lies above the line, the second below.
foreach {gaps places} {
    {0.235 0.23} {
        {Metal2 (1.000, 0.395; 2.005, 0.630) um: space 0.235 um under 0.24 um}
        {Metal2 (1.000, -0.230; 2.005, 0.000) um: space 0.230 um under 0.24 um}
    }
    {0.23 0.235} {
        {Metal2 (1.000, 0.395; 2.005, 0.625) um: space 0.230 um under 0.24 um}
        {Metal2 (1.000, -0.235; 2.005, 0.000) um: space 0.235 um under 0.24 um}
    }
} {
    case "wide_metal names both violations of '$gaps' um" {
        wide_metal_fails [wide_metal_case "two_[join $gaps _]" Metal2 0.395 $gaps 1.005] $places
    }
}

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

case "wide_metal refuses a missing GDS" {
    script_refused [wide_metal_check gds=[file join $scratch missing none.gds] cell=wide_metal_case] "cannot read"
}

case "wide_metal refuses a garbled GDS" {
    set path [garbled_file [file join $scratch garbled garbled.gds] "not a layout"]
    script_refused [wide_metal_check gds=$path cell=wide_metal_case] "cannot read"
}

case "wide_metal refuses a missing cell" {
    set path [wide_metal_layout missing_cell Metal2 0.395 0.24 1.005]
    script_refused [wide_metal_check gds=$path cell=no_such_cell] "no cell no_such_cell"
}

case "wide_metal refuses a missing parameter" {
    set path [wide_metal_layout missing_parameter Metal2 0.395 0.24 1.005]
    script_refused [wide_metal_check cell=wide_metal_case] "no gds given"
    script_refused [wide_metal_check gds=$path] "no cell given"
}

case "wide_metal refuses a 10 nm database unit" {
    script_refused [wide_metal_case coarse_grid Metal2 0.4 0.23 1.1 dbu=0.01] "database unit of 0.01 um"
}

# ---------------------------------------------------------------------------
# Build step form and built tilings
# ---------------------------------------------------------------------------

# The build step wants a report on a pass only.
case "wide_metal writes a report only for a passing cell" {
    foreach {folder gap status} {report_pass 0.24 0 report_fail 0.235 1} {
        set path [wide_metal_layout $folder Metal2 0.395 $gap 1.005]
        set report [file join [file dirname $path] case.wide_metal]
        lassign [wide_metal_check gds=$path cell=wide_metal_case report=$report] code output
        expect {$code == $status} "$folder: exit status $code, not $status: $output"
        expect {[file exists $report] == ($status == 0)} "$folder: report [expr {$status ? {written} : {missing}}]"
    }
}

# A pass must have judged the wide Metal1 of the tiling.
case "wide_metal passes every built tiling" {
    set paths [lsort [glob -nocomplain [file join $root build gds *.gds]]]
    expect {[llength $paths] > 0} "no built tilings in build/gds; run make first"
    foreach path $paths {
        set name [file rootname [file tail $path]]
        lassign [wide_metal_check gds=$path cell=$name] status output
        expect {$status == 0} "$name: exit status $status: $output"
        expect {[string match "wide_metal: $name: PASS, *" $output]} "$name: no pass line: $output"
        expect {[regexp {Metal1 [1-9]} $output]} "$name: no wide Metal1 judged: $output"
    }
}
