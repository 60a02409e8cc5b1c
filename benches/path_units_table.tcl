#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# path_units_table.tcl
# Table of the path conveyor mirror-unit study
# ---------------------------------------------------------------------------
#
# tclsh benches/path_units_table.tcl [-units LIST] STUDY [OUTPUT]
# STUDY holds nN/mc_op, nN/mc_ac, nN/ac and nN/path for each N of LIST
# (default 1 2 3 4) and plain, each the --out folder of one signoff sim run.

set samples   40
set rx_target 502
set corners   {tt slow_hot fast_cold}
set keys      {freq ic_fixed lz mirror_units path rx_target}
set number    {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# mirror groups, fail and read_text of the cell writer
source [file join [file dirname [file normalize [info script]]] path_units.tcl]

# ---------------------------------------------------------------------------
# Run folders and figures
# ---------------------------------------------------------------------------

# corner, parameters and sample of a run folder name such as
# tt_lz_0.0_mirror_units_2.0_path_1.0_rx_target_502.0_sample_7
proc parse_run {name} {
    global keys number
    set sample ""
    regexp {^(.+)_sample_([0-9]+)$} $name -> name sample
    set parameters [dict create]
    set pattern "^(.+)_([join $keys |])_($number)\$"
    while {[regexp $pattern $name -> name key value]} {
        dict set parameters $key $value
    }
    return [list $name $parameters $sample]
}

# Logs of the runs of BENCH in OUT at CORNER with exactly PARAMETERS, by
# sample number; the nominal run has the empty sample.
proc runs {out bench corner parameters} {
    set folder [file join $out spec $bench]
    if {![file isdirectory $folder]} {
        fail "no run folders in $folder"
    }
    set found [dict create]
    foreach path [glob -nocomplain -type d -directory $folder *] {
        lassign [parse_run [file tail $path]] name given sample
        if {$name ne $corner || [lsort [dict keys $given]] ne [lsort [dict keys $parameters]]} {
            continue
        }
        set alike 1
        dict for {key value} $parameters {
            if {[dict get $given $key] != $value} {
                set alike 0
            }
        }
        if {$alike} {
            dict set found $sample [file join $path run.log]
        }
    }
    return $found
}

proc nominal {out bench corner parameters} {
    set found [runs $out $bench $corner $parameters]
    if {![dict exists $found ""]} {
        fail "no $bench run at $corner $parameters in $out"
    }
    return [dict get $found ""]
}

proc sampled {out bench parameters} {
    global samples
    set found [dict remove [runs $out $bench tt $parameters] ""]
    if {[dict size $found] != $samples} {
        fail "$out holds [dict size $found] samples of $bench at tt $parameters, not $samples"
    }
    return [lmap sample [lsort -integer [dict keys $found]] {dict get $found $sample}]
}

# the one value of NAME in the text of a run log, a number
proc value_of {text log name} {
    global number
    set values [regexp -all -inline -line "^$name = (.*)\$" $text]
    if {[llength $values] != 2} {
        fail "$log holds [expr {[llength $values] / 2}] lines of $name, not one"
    }
    set value [string trim [lindex $values 1]]
    if {![regexp "^$number\$" $value]} {
        fail "$name in $log is not a number: '$value'"
    }
    return $value
}

# A dead conveyor prints failing numbers, which would enter the statistics
# as if measured, so its run stops the table.
proc figure {log name} {
    if {![file isfile $log]} {
        fail "no run log $log"
    }
    set text [read_text $log]
    if {[value_of $text $log dead] != 0} {
        fail "$log is a dead conveyor"
    }
    return [value_of $text $log $name]
}

proc figures {logs name} {
    return [lmap log $logs {figure $log $name}]
}

# Every netlist of the path cells that signoff used holds the N-unit mirror.
proc check_netlists {out units} {
    global groups
    foreach cell {ccii_p ccii_p_lz} {
        set path [file join $out netlists $cell.schematic.spice]
        if {![file isfile $path]} {
            fail "no netlist $path"
        }
        set text [read_text $path]
        foreach {prefix count nets} $groups {
            set held [regexp -all -line -nocase "^${prefix}\[0-9\]+\\s" $text]
            if {$held != $count * $units} {
                fail "$path holds $held $prefix units, not [expr {$count * $units}] for N = $units"
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# sample standard deviation, as signoff prints it
proc sigma {values} {
    set centre [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $centre) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc log_sigma {values source} {
    foreach value $values {
        if {$value <= 0} {
            fail "alpha $value in $source has no logarithm"
        }
    }
    return [sigma [lmap value $values {expr {log($value)}}]]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

set units_list {1 2 3 4}
if {[lindex $argv 0] eq "-units"} {
    set units_list [split [lindex $argv 1] ", "]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: path_units_table.tcl \[-units LIST\] STUDY \[OUTPUT\]"
}
lassign $argv study output
foreach units $units_list {
    if {![regexp {^[1-4]$} $units]} {
        fail "N must be an integer from 1 to 4, not '$units'"
    }
}

# a failed run leaves no table behind
if {$output ne ""} {
    file delete $output
}

# CCII3: the plain cell
set plain [file join $study plain]
set plain_alpha [figures [sampled $plain ccii_ac [dict create rx_target $rx_target]] alpha]
set plain_sigma [log_sigma $plain_alpha $plain]

set columns {
    N               %d
    mirror_lag_deg  %.3f
    path_lag_deg    %.3f
    alpha_mean      %.6f
    alpha_sigma     %.6f
    alpha_least     %.6f
    alpha_greatest  %.6f
    offset_sigma_mv %.3f
    offset_worst_mv %.3f
    ratio_sigma_db  %.4f
}

set rows [list]
foreach units $units_list {
    set base [file join $study n$units]
    set mc_op [file join $base mc_op]
    set mc_ac [file join $base mc_ac]
    set ac    [file join $base ac]
    set path  [file join $base path]
    foreach out [list $mc_op $mc_ac $ac $path] {
        check_netlists $out $units
    }
    set conveyor [dict create mirror_units $units rx_target $rx_target]
    set static [dict remove $conveyor mirror_units]

    # nominal lags
    set mirror_lag [figure [nominal $ac ccii_p_ac tt $conveyor] lag_mir_deg]
    set path_lags [list]
    foreach corner $corners {
        lappend path_lags [figure [nominal $path ccii_path $corner [dict create path 1 rx_target $rx_target]] path_lag_deg]
    }

    # mismatch
    set alpha [figures [sampled $mc_ac ccii_p_ac $conveyor] alpha]
    set op_logs [sampled $mc_op ccii_p_op $static]
    set signed [figures $op_logs offset_signed_mv]
    set offset [figures $op_logs offset_mv]

    # CCIIa and CCII2 draw their own path cells, CCII3 the plain cell
    set path_sigma [log_sigma $alpha $mc_ac]
    set ratio_db [expr {20.0 / log(10.0) * 0.5 * sqrt(2.0 * $path_sigma ** 2 + $plain_sigma ** 2)}]

    lappend rows [list $units $mirror_lag [tcl::mathfunc::max {*}$path_lags] \
        [mean $alpha] [sigma $alpha] [tcl::mathfunc::min {*}$alpha] [tcl::mathfunc::max {*}$alpha] \
        [sigma $signed] [tcl::mathfunc::max {*}$offset] $ratio_db]
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

set cells [list [dict keys $columns]]
foreach row $rows {
    lappend cells [lmap value $row format [dict values $columns] {format $format $value}]
}
set widths [lmap name [dict keys $columns] {string length $name}]
foreach line $cells {
    set widths [lmap width $widths cell $line {expr {max($width, [string length $cell])}}]
}

set lines [list \
    "Path conveyor mirror-unit study on the schematic, rx_target = $rx_target ohm" \
    "Mirror lag at tt and path lag the worst of [join [lrange $corners 0 end-1] {, }] and [lindex $corners end], at the band frequency" \
    "Alpha and offset over $samples mismatch samples at tt" \
    [format "Plain ccii (CCII3) sigma of ln(alpha): %.6f" $plain_sigma] \
    ""]
foreach line $cells {
    lappend lines [join [lmap width $widths cell $line {format "%*s" $width $cell}] "  "]
}
set text [join $lines \n]\n

if {$output eq ""} {
    puts -nonewline $text
} else {
    set file [open $output.part w]
    puts -nonewline $file $text
    close $file
    file rename -force $output.part $output
}
