# ---------------------------------------------------------------------------
# leaf_mos.tcl
# HV MOS finger rows with shared source columns
# ---------------------------------------------------------------------------

namespace eval ::felqo::leaf::mos {
    namespace path ::felqo::leaf

    # in nm; a unit is S G D G S about its drain centre, a dummy one
    # finger about its gate centre
    variable geometry {
        cut             160
        cut_to_gate     110
        activ_overlap   70
        metal_endcap    50
        column_width    300
        gate_endcap     180
        gate_cut_drop   220
        poly_overlap    70
        track_width     300
        track_pitch     600
        top_first       400
        bottom_first    600
        top_slots       4
        bottom_slots    2
        row_margin      150
        grid            10
        finger_min      300
    }

    # The ring uses the HV tap types so that it lies in ThickGateOx too. An
    # LV ring fails TGO.b against the oxide around the outer dummy diffusion.
    variable devices {
        sg13_hv_nmos {prefix hvnmos diff hvndiff contact hvndc tap hvpsc ring ptap well none  gate_min 450 gate_rule Gat.a3}
        sg13_hv_pmos {prefix hvpmos diff hvpdiff contact hvpdc tap hvnsc ring ntap well nwell gate_min 400 gate_rule Gat.a4}
    }

    # NWell enclosure of an ntap inside ThickGateOx (NW.e1)
    variable well_margin 620
}

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

proc ::felqo::leaf::mos::nm {um} {
    return [expr {round($um * 1000.0)}]
}

proc ::felqo::leaf::mos::on_grid {um step} {
    set value [expr {$um * 1000.0}]
    return [expr {abs($value - round($value)) < 1e-6 && round($value) % $step == 0}]
}

# Drawn sizes of one structure's unit, all in nm about the unit origin.
proc ::felqo::leaf::mos::sizes {structure} {
    variable geometry
    set g $geometry
    set finger [expr {[nm [dict get $structure unit w]] / 2}]
    set length [nm [dict get $structure unit l]]
    set strip [expr {2 * [dict get $g cut_to_gate] + [dict get $g cut]}]
    set finger_pitch [expr {$length + $strip}]
    set half [expr {$finger / 2}]

    # gate contact below the drain, clear of the drain column by M1.b
    set cut_top [expr {-($half + [dict get $g gate_cut_drop])}]

    set top_first [expr {$half + [dict get $g top_first]}]
    set bottom_first [expr {$half + [dict get $g bottom_first]}]
    set top_slots [top_slots $structure]
    set top_edge [expr {$top_first + ($top_slots - 1) * [dict get $g track_pitch] \
        + [dict get $g track_width] / 2}]
    set bottom_slots [bottom_slots $structure]
    set bottom_edge [expr {-($bottom_first + ($bottom_slots - 1) * [dict get $g track_pitch] \
        + [dict get $g track_width] / 2)}]

    return [dict create finger $finger length $length strip $strip finger_pitch $finger_pitch half $half \
        cut_top $cut_top top_first $top_first bottom_first $bottom_first top_slots $top_slots bottom_slots $bottom_slots \
        top_edge $top_edge bottom_edge $bottom_edge \
        y1 [expr {$bottom_edge - [dict get $g row_margin]}] y2 [expr {$top_edge + [dict get $g row_margin]}]]
}

# A third bottom slot only for two gate nets; the tiler refuses more.
proc ::felqo::leaf::mos::bottom_slots {structure} {
    variable geometry
    set tie [dict get $structure dummies tie]
    set gates [list]
    dict for {member spec} [dict get $structure members] {
        set net [dict get $spec g]
        if {$net ne $tie && $net ni $gates} {
            lappend gates $net
        }
    }
    return [expr {max([dict get $geometry bottom_slots], min(3, [llength $gates] + 1))}]
}

# Four top slots, or one more than the drain nets where a row has four;
# a row grows taller by one track pitch a slot.
proc ::felqo::leaf::mos::top_slots {structure} {
    variable geometry
    set tie [dict get $structure dummies tie]
    set nets [list]
    dict for {member spec} [dict get $structure members] {
        foreach terminal {d s} {
            set net [dict get $spec $terminal]
            if {$net ne $tie && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return [expr {max([dict get $geometry top_slots], [llength $nets] + 1)}]
}

proc ::felqo::leaf::mos::source_net {structure} {
    return [dict get [lindex [dict values [dict get $structure members]] 0] s]
}

# ---------------------------------------------------------------------------
# Questions of the tiler
# ---------------------------------------------------------------------------

proc ::felqo::leaf::mos::accept {structure} {
    variable geometry
    variable devices
    set name [dict get $structure name]
    set device [dict get $structure device]
    set kind [dict get $devices $device]

    # sizes
    set w [dict get $structure unit w]
    set l [dict get $structure unit l]
    set step [dict get $geometry grid]
    if {[nm $w] < 2 * [dict get $geometry finger_min] || ![on_grid [expr {$w / 2.0}] $step]} {
        ::felqo::refuse $name unit "w $w gives fingers of [expr {$w / 2.0}] um; a finger must be at least\
            [expr {[dict get $geometry finger_min] / 1000.0}] um and a multiple of $step nm"
    }
    if {[nm $l] < [dict get $kind gate_min] || ![on_grid $l $step]} {
        ::felqo::refuse $name unit "l $l is not a $device gate length: at least\
            [expr {[dict get $kind gate_min] / 1000.0}] um ([dict get $kind gate_rule]) and a multiple of $step nm"
    }

    # ring and shared source
    set guard [dict get $structure guard]
    if {[dict get $guard type] ne [dict get $kind ring]} {
        ::felqo::refuse $name guard "a $device row needs a [dict get $kind ring] ring, which is its body tie"
    }
    set source [source_net $structure]
    dict for {member spec} [dict get $structure members] {
        if {[dict get $spec s] ne $source} {
            ::felqo::refuse $name members "$member: source [dict get $spec s] differs from $source, but every\
                unit of a row shares its source columns with its neighbours"
        }
        if {[dict get $spec b] ne [dict get $guard net]} {
            ::felqo::refuse $name members "$member: body [dict get $spec b] is not the ring net [dict get $guard net]"
        }
    }

    # dummy fingers at the row ends only
    foreach row [dict get $structure pattern] {
        if {"-" in $row} {
            ::felqo::refuse $name pattern "a $device row holds no inner dummy place ('-'), because its units share source columns"
        }
    }
    set dummies [dict get $structure dummies]
    if {[dict get $dummies rows] != 0} {
        ::felqo::refuse $name dummies "a $device row takes no dummy rows (rows 0)"
    }
    if {[dict get $dummies columns] != 1} {
        ::felqo::refuse $name dummies "a $device row ends in one dummy finger a side (columns 1)"
    }
}

proc ::felqo::leaf::mos::cells {structure} {
    set s [sizes $structure]
    set pitch [dict get $s finger_pitch]
    set y1 [dict get $s y1]
    set y2 [dict get $s y2]
    set half [expr {$pitch / 2}]
    return [dict create \
        unit [dict create box [list -$pitch $y1 $pitch $y2] \
                  vias [list [list s -$pitch] [list d 0] [list g 0] [list s $pitch]]] \
        dummy_left [dict create box [list -$half $y1 $half $y2] \
                  vias [list [list d -$half] [list g 0] [list s $half]]] \
        dummy_right [dict create box [list -$half $y1 $half $y2] \
                  vias [list [list s -$half] [list g 0] [list d $half]]]]
}

proc ::felqo::leaf::mos::bands {structure} {
    variable geometry
    set s [sizes $structure]
    set band [dict create pitch [dict get $geometry track_pitch] width [dict get $geometry track_width] \
        via_width [dict get $geometry column_width]]
    return [dict create \
        1  [dict merge $band [dict create first [dict get $s top_first] slots [dict get $s top_slots]]] \
        -1 [dict merge $band [dict create first [dict get $s bottom_first] slots [dict get $s bottom_slots]]]]
}

# Tracks come from the tiler, trimmed to each net's reach.
proc ::felqo::leaf::mos::trimmed {} {
    return 1
}

proc ::felqo::leaf::mos::terminal_band {terminal} {
    return [dict get {d 1 s 1 g -1} $terminal]
}

proc ::felqo::leaf::mos::role {structure member column columns} {
    if {$member ne "dummy"} {
        return unit
    }
    return [expr {$column == 0 ? "dummy_left" : "dummy_right"}]
}

proc ::felqo::leaf::mos::nets {structure role member} {
    set ring [dict get $structure guard net]
    if {$member eq "dummy"} {
        set tie [dict get $structure dummies tie]
        return [dict create d $tie g $tie s [source_net $structure] b $ring]
    }
    set spec [dict get $structure members $member]
    return [dict create d [dict get $spec d] g [dict get $spec g] s [dict get $spec s] b $ring]
}

# One line a unit; a dummy is one finger of half the unit width.
proc ::felqo::leaf::mos::line {structure unit} {
    set nets [dict get $unit nets]
    set w [dict get $structure unit w]
    set fingers 2
    if {[dict get $unit member] eq "dummy"} {
        set w [expr {$w / 2.0}]
        set fingers 1
    }
    return [format "X%-8s %s %s %s %s %s w=%gu l=%gu ng=%d" [dict get $unit instance] \
        [dict get $nets d] [dict get $nets g] [dict get $nets s] [dict get $nets b] \
        [dict get $structure device] $w [dict get $structure unit l] $fingers]
}

proc ::felqo::leaf::mos::ring {structure} {
    variable devices
    variable well_margin
    set kind [dict get $devices [dict get $structure device]]
    if {[dict get $kind well] eq "none"} {
        return [dict create tap [dict get $kind tap] well none]
    }
    return [dict create tap [dict get $kind tap] well [dict get $kind well] well_margin $well_margin]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# Diffusion contact column centred on x, with its Metal1 up through the top band.
proc ::felqo::leaf::mos::draw_column {kind s x} {
    variable geometry
    set g $geometry
    set half [dict get $s half]
    set strip [expr {[dict get $s strip] / 2}]
    set cut [expr {[dict get $g cut] / 2}]
    set metal [expr {[dict get $g column_width] / 2}]
    set reach [expr {$half - [dict get $g activ_overlap]}]
    paint_nm [dict get $kind diff] [expr {$x - $strip}] -$half [expr {$x + $strip}] $half
    paint_nm [dict get $kind contact] [expr {$x - $cut}] -$reach [expr {$x + $cut}] $reach
    paint_nm metal1 [expr {$x - $metal}] [expr {-$reach - [dict get $g metal_endcap]}] \
        [expr {$x + $metal}] [dict get $s top_edge]
}

# Gate finger centred on x, from the strap below the diffusion to its end cap.
proc ::felqo::leaf::mos::draw_gate {kind s x} {
    variable geometry
    set length [expr {[dict get $s length] / 2}]
    set bottom [expr {[dict get $s cut_top] - [dict get $geometry cut] - [dict get $geometry poly_overlap]}]
    paint_nm [dict get $kind diff] [expr {$x - $length}] -[dict get $s half] [expr {$x + $length}] [dict get $s half]
    paint_nm poly [expr {$x - $length}] $bottom [expr {$x + $length}] \
        [expr {[dict get $s half] + [dict get $geometry gate_endcap]}]
}

# Poly strap between x1 and x2 with its contact and Metal1 down through the bottom band at x.
proc ::felqo::leaf::mos::draw_strap {s x1 x2 x} {
    variable geometry
    set g $geometry
    set cut_top [dict get $s cut_top]
    set cut [expr {[dict get $g cut] / 2}]
    set metal [expr {[dict get $g column_width] / 2}]
    set bottom [expr {$cut_top - [dict get $g cut] - [dict get $g poly_overlap]}]
    set top [expr {$cut_top + [dict get $g poly_overlap]}]
    paint_nm poly [expr {min($x1, $x - $metal)}] $bottom [expr {max($x2, $x + $metal)}] $top
    paint_nm pc [expr {$x - $cut}] [expr {$cut_top - [dict get $g cut]}] [expr {$x + $cut}] $cut_top
    paint_nm metal1 [expr {$x - $metal}] [dict get $s bottom_edge] [expr {$x + $metal}] \
        [expr {$cut_top + [dict get $g metal_endcap]}]
}

proc ::felqo::leaf::mos::draw {structure inputs} {
    variable devices
    variable geometry
    set kind [dict get $devices [dict get $structure device]]
    set s [sizes $structure]
    set cells [cells $structure]
    set pitch [dict get $s finger_pitch]
    set length [expr {[dict get $s length] / 2}]
    set base [format %s_%dx%d [dict get $kind prefix] [expr {2 * [dict get $s finger]}] [dict get $s length]]
    if {[dict get $s top_slots] != [dict get $geometry top_slots]} {
        append base _t[dict get $s top_slots]
    }
    if {[lsearch -exact [cellname list allcells] ${base}_unit] >= 0} {
        return [dict create unit ${base}_unit dummy_left ${base}_dummy_left dummy_right ${base}_dummy_right]
    }

    # unit: S G D G S
    set names [dict create unit ${base}_unit dummy_left ${base}_dummy_left dummy_right ${base}_dummy_right]
    new_cell [dict get $names unit]
    lassign [dict get $cells unit box] x1 - x2
    set gate [expr {$pitch / 2}]
    draw_gate $kind $s -$gate
    draw_gate $kind $s $gate
    foreach x [list -$pitch 0 $pitch] {
        draw_column $kind $s $x
    }
    draw_strap $s [expr {-$gate - $length}] [expr {$gate + $length}] 0

    # dummy fingers: tie column outside, source column inside
    foreach role {dummy_left dummy_right} {
        new_cell [dict get $names $role]
        lassign [dict get $cells $role box] x1 - x2
        draw_gate $kind $s 0
        draw_column $kind $s $x1
        draw_column $kind $s $x2
        draw_strap $s -$length $length 0
        }
    return $names
}
