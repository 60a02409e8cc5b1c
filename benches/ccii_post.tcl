# ---------------------------------------------------------------------------
# ccii_post.tcl
# Worst device figures and expressions beside the ccii benches
# ---------------------------------------------------------------------------
#
# tclsh benches/ccii_post.tcl op|ac [LOG]   (default LOG: $SIGNOFF_DIR/run.log)
# The ac mode takes the temperature from SIGNOFF_TEMP and the HBT corner
# from SIGNOFF_HBT. A missing or garbled input exits 1.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ccii_model.tcl]

namespace eval ::ccii_post {
    variable hbts    {q1 d1 q2 q3 d3 q4 q5 qr}
    variable forward {q1 q3 q5 qr}
    # bias members, one figure each in every cell
    variable mos     {mr1 ma mc mr2 mp mb mx}
    # Z source members by long_z: one in ccii, four strings in ccii_lz
    variable z_source {0 {mz} 1 {mz_1 mz_2 mz_3 mz_4}}
    variable inputs  {op_ic1 op_ic2 op_ic3 op_ic4 op_ic5 op_beta op_ga op_gb op_gc op_gx op_gz op_gr}
}

proc ::ccii_post::fail {message} {
    puts stderr "ccii_post: $message"
    exit 1
}

# "name = value" lines of a log, the last value of each name
proc ::ccii_post::read_log {path} {
    if {[catch {open $path r} file]} {
        fail "cannot read $path"
    }
    set text [read $file]
    close $file
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            dict set figures $name [string trim $value]
        }
    }
    return $figures
}

proc ::ccii_post::number {figures name path} {
    if {![dict exists $figures $name]} {
        fail "$path has no $name"
    }
    set value [dict get $figures $name]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$name in $path is not a number: '$value'"
    }
    return $value
}

# a 0/1 figure such as long_z
proc ::ccii_post::flag {figures name path} {
    set value [number $figures $name $path]
    if {$value != 0 && $value != 1} {
        fail "$name in $path is neither 0 nor 1: '$value'"
    }
    return [expr {$value == 1 ? 1 : 0}]
}

# worst of the figures PREFIX_NAME over NAMES; sense max or min
proc ::ccii_post::worst {figures path prefix names sense} {
    set worst ""
    foreach name $names {
        set value [number $figures ${prefix}_$name $path]
        if {$worst eq "" || ($sense eq "max" && $value > $worst) || ($sense eq "min" && $value < $worst)} {
            set worst $value
        }
    }
    return $worst
}

proc ::ccii_post::op {figures path} {
    variable hbts
    variable forward
    variable mos
    variable z_source

    set long_z [flag $figures long_z $path]

    # a dead conveyor fails every row
    if {[number $figures dead $path] != 0} {
        puts "vce_max_v = 99"
        puts "vbc_max_v = 0"
        puts "margin_min_v = -1"
        return
    }
    set vce [worst $figures $path vce $hbts max]
    set vbc [worst $figures $path vbc $forward max]
    set margin [worst $figures $path margin [concat $mos [dict get $z_source $long_z]] min]
    puts [format "vce_max_v = %.6g" $vce]
    puts [format "vbc_max_v = %.6g" $vbc]
    puts [format "margin_min_v = %.6g" $margin]
}

proc ::ccii_post::ac {figures path} {
    variable inputs
    if {![info exists ::env(SIGNOFF_TEMP)] || ![string is double -strict $::env(SIGNOFF_TEMP)]} {
        fail "SIGNOFF_TEMP is not a temperature"
    }
    if {![info exists ::env(SIGNOFF_HBT)]} {
        fail "SIGNOFF_HBT is not set"
    }
    if {[number $figures dead $path] != 0} {
        puts "rx_expr_ohm = 0"
        puts "rx_ratio = 0"
        return
    }
    if {[catch {::felqo::ccii::resistances $::env(SIGNOFF_HBT)} resistances]} {
        fail $resistances
    }
    set op [dict merge [dict create temp $::env(SIGNOFF_TEMP)] $resistances]
    foreach name $inputs {
        dict set op [string range $name 3 end] [number $figures $name $path]
    }
    set units [list]
    foreach member {q1 q2 q3 q4 q5} {
        set count [number $figures units_$member $path]
        if {$count != round($count) || $count < 1} {
            fail "units_$member in $path is not a unit count: '$count'"
        }
        lappend units [expr {int(round($count))}]
    }
    dict set op units $units
    set simulated [number $figures rx_ohm $path]
    if {[catch {
        set rx    [::felqo::ccii::rx $op]
        set alpha [::felqo::ccii::alpha $op]
        set gain  [::felqo::ccii::gain $op]
        set ry    [::felqo::ccii::ry $op]
        set rz    [::felqo::ccii::rz $op]
    } message]} {
        fail $message
    }
    puts [format "rx_expr_ohm = %.6g" $rx]
    puts [format "rx_ratio = %.6g" [expr {$simulated / $rx}]]
    puts [format "alpha_expr = %.6g" $alpha]
    puts [format "beta_expr = %.6g" $gain]
    puts [format "ry_expr_ohm = %.6g" $ry]
    puts [format "rz_expr_ohm = %.6g" $rz]
}

# main
lassign $argv mode path
if {$mode ni {op ac}} {
    ::ccii_post::fail "usage: ccii_post.tcl op|ac \[LOG\]"
}
if {$path eq ""} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        ::ccii_post::fail "no log given and SIGNOFF_DIR is not set"
    }
    set path [file join $::env(SIGNOFF_DIR) run.log]
}
::ccii_post::$mode [::ccii_post::read_log $path] $path
