# ---------------------------------------------------------------------------
# ccii_model.tcl
# Small-signal expressions of the translinear CCII+
# ---------------------------------------------------------------------------

namespace eval ::felqo::ccii {
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19

    # npn13G2 unit (Nx=1) and the conveyor's unit counts of Q1 to Q5
    variable defaults {
        units {1 1 4 2 2}
        nf    1.018
        re    28.52
        rb    108.0
        vaf   189
        gr    0
    }

    # lowest value each key accepts, and whether that value itself is refused
    variable limits {
        temp {-273.15 open}
        ic1  {0       open}
        ic2  {0       open}
        ic3  {0       open}
        ic4  {0       open}
        ic5  {0       open}
        beta {0       open}
        nf   {0       open}
        vaf  {0       open}
        re   {0       closed}
        rb   {0       closed}
        ga   {0       closed}
        gb   {0       closed}
        gc   {0       closed}
        gx   {0       closed}
        gz   {0       closed}
        gr   {0       closed}
    }
}

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

proc ::felqo::ccii::refuse {key message} {
    return -code error -errorcode [list FELQO CCII $key] "ccii operating point: $message"
}

proc ::felqo::ccii::check_value {key value} {
    variable limits
    if {![string is double -strict $value]} {
        refuse $key "key $key must be a number, not '$value'"
    }
    lassign [dict get $limits $key] floor bound
    if {$bound eq "open" && $value <= $floor} {
        refuse $key "key $key must be above $floor, not '$value'"
    }
    if {$bound eq "closed" && $value < $floor} {
        refuse $key "key $key must be at least $floor, not '$value'"
    }
}

# Return op with the defaults filled in, once every key in needed is
# present and in range. Optional keys are checked whenever they are given.
proc ::felqo::ccii::operating_point {op needed} {
    variable defaults
    if {[catch {dict size $op}]} {
        refuse op "not a list of key and value pairs"
    }
    foreach key $needed {
        if {![dict exists $op $key] && ![dict exists $defaults $key]} {
            refuse $key "key $key missing"
        }
    }
    set point [dict merge $defaults $op]

    set units [dict get $point units]
    if {[catch {llength $units} count] || $count != 5} {
        refuse units "key units must list five unit counts (Q1 to Q5), not '$units'"
    }
    foreach count $units {
        if {![string is integer -strict $count] || $count < 1} {
            refuse units "key units must hold whole numbers of at least 1, not '$units'"
        }
    }

    dict for {key value} $point {
        if {$key ne "units" && ($key in $needed || [dict exists $defaults $key])} {
            check_value $key $value
        }
    }
    return $point
}

# ---------------------------------------------------------------------------
# Device terms
# ---------------------------------------------------------------------------

# Unit re and rb at an HBT corner: the typical card values scaled by the
# vbic_re and vbic_rbx factors of the kit's cornerHBT.lib sections.
proc ::felqo::ccii::resistances {corner} {
    variable defaults
    set factors {typ {1.0 1.0} wcs {1.27 1.12} bcs {0.73 0.88}}
    if {![dict exists $factors $corner]} {
        refuse hbt "HBT corner must be typ, wcs or bcs, not '$corner'"
    }
    lassign [dict get $factors $corner] re rb
    return [list re [expr {[dict get $defaults re] * $re}] rb [expr {[dict get $defaults rb] * $rb}]]
}

proc ::felqo::ccii::vt {temp} {
    variable boltzmann
    variable charge
    check_value temp $temp
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

proc ::felqo::ccii::gm {op n} {
    if {$n ni {1 2 3 4 5}} {
        refuse n "member $n is not one of Q1 to Q5"
    }
    set point [operating_point $op [list temp ic$n]]
    set thermal [expr {[dict get $point nf] * [vt [dict get $point temp]]}]
    return [expr {[dict get $point ic$n] / $thermal}]
}

# ---------------------------------------------------------------------------
# Conveyor figures
# ---------------------------------------------------------------------------

# Q1 and Q2 share the A sink, so the base current that Q3 gives up moves
# both of their base-emitter voltages and B moves by (1/gm1 + 1/gm2) of it.
proc ::felqo::ccii::rx {op} {
    set point [operating_point $op {temp ic1 ic2 ic3 ic4 beta}]
    set beta [dict get $point beta]
    set re   [dict get $point re]
    set rb   [dict get $point rb]
    lassign [dict get $point units] - - units3 units4

    set gm1 [gm $point 1]
    set gm2 [gm $point 2]
    set gm3 [gm $point 3]
    set gm4 [gm $point 4]

    set drop4 [expr {1.0 / $gm4 + $re / $units4 + $rb / $units4 / $beta}]
    set drop3 [expr {2.0 / $gm3 + 2.0 * $re / $units3 + 2.0 * $rb / $units3 / $beta}]
    set move_b [expr {2.0 * (1.0 / $gm1 + 1.0 / $gm2) / $beta}]
    return [expr {($drop4 + $drop3 + $move_b) / (1.0 + 2.0 / $beta)}]
}

proc ::felqo::ccii::alpha {op} {
    set beta [dict get [operating_point $op {beta}] beta]
    return [expr {$beta / ($beta + 2.0)}]
}

# The B source's loss leaves Q2, and Q1 makes it up because the A sink
# holds its current, so gb counts against gm1 as well as gm2. The PMOS
# reference is fed through a follower from B, so its feed conductance gr
# raises the B source by gr and the X and Z sources by 2 gr each.
proc ::felqo::ccii::gain {op} {
    set point [operating_point $op {temp ic1 ic2 ic3 ic4 ga gb gc gx}]
    dict with point {}
    set gm1 [gm $point 1]
    set gm2 [gm $point 2]
    set gm3 [gm $point 3]
    set gm4 [gm $point 4]
    set b [expr {$gb - $gr}]
    set x [expr {$gx - 2.0 * $gr}]
    return [expr {1.0 - ($ga + $b) / $gm1 - $b / $gm2 - ($gc + 2.0 * $x) / $gm3 - $x / $gm4}]
}

# B follows A, so the B source's loss is drawn through Q1 as well.
proc ::felqo::ccii::ry {op} {
    set point [operating_point $op {temp ic1 beta ga gb}]
    dict with point {}
    set load [expr {$ga + $gb - $gr}]
    if {abs($load) <= 1e-9 * ($ga + $gb + $gr)} {
        refuse gr "key gr cancels ga and gb exactly, so Ry has no value"
    }
    return [expr {$beta * (1.0 / [gm $point 1] + 1.0 / $load)}]
}

proc ::felqo::ccii::rz {op} {
    set point [operating_point $op {ic5 gz}]
    dict with point {}
    return [expr {1.0 / ($gz + $ic5 / $vaf)}]
}

# ---------------------------------------------------------------------------
# Oscillator of three conveyors
# ---------------------------------------------------------------------------

proc ::felqo::ccii::positive {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error -errorcode [list FELQO CCII $name] \
                "ccii oscillator: $name must be a positive number, not '$value'"
        }
    }
}

proc ::felqo::ccii::characteristic {c1 c5 r2 r4 rx3} {
    positive c1 $c1 c5 $c5 r2 $r2 r4 $r4 rx3 $rx3
    return [list \
        [expr {$c1 * $c5}] \
        [expr {$c5 * (1.0 / $r4 - 1.0 / $r2)}] \
        [expr {1.0 / ($r4 * $rx3)}]]
}

proc ::felqo::ccii::oscillates {r2 r4} {
    positive r2 $r2 r4 $r4
    return [expr {$r2 < $r4}]
}

proc ::felqo::ccii::f0 {c1 c5 r4 rx3} {
    positive c1 $c1 c5 $c5 r4 $r4 rx3 $rx3
    return [expr {1.0 / (2.0 * acos(-1) * sqrt($c1 * $c5 * $r4 * $rx3))}]
}

proc ::felqo::ccii::amplitude_ratio {c1 c5 r4 rx3} {
    positive c1 $c1 c5 $c5 r4 $r4 rx3 $rx3
    return [expr {sqrt($c1 * $rx3 / ($c5 * $r4))}]
}
