# ---------------------------------------------------------------------------
# leaf.tcl
# Leaf cell geometry and Magic drawing procedures
# ---------------------------------------------------------------------------

namespace eval ::felqo::leaf {
    # hbt_unit, in nm about the emitter centre of the kit core
    variable hbt {
        core_cell     npn13G2_core
        core_box      {-3350 -3330 3350 3780}
        margin        200
        track_width   300
        track_pitch   600
        track_first   1200
        slots         4
        jog_width     300
        c_jog_x       0
        b_jog_x       0
        e_jog_x       1500
        e_strap       {0 -150 1650 150}
        c_pad_top     1010
        b_pad_bottom  -1020
        tie_strip     {2650 -2630 3150 3080}
        tie_inset     70
        tie_via_x     2900
    }

    # guard ring segments
    variable guard {
        width  800
        gap    600
    }

    # Metal3 exits
    variable exits {
        width  400
        pitch  800
        gap    600
        tail   300
    }
}

# Unit box of hbt_unit: the core box grown by the margin on all four sides.
proc ::felqo::leaf::hbt_box {} {
    variable hbt
    lassign [dict get $hbt core_box] x1 y1 x2 y2
    set m [dict get $hbt margin]
    return [list [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]]
}

# Centre line of track slot k in the top (+1) or bottom (-1) band.
proc ::felqo::leaf::hbt_track_y {band slot} {
    variable hbt
    return [expr {$band * ([dict get $hbt track_first] + $slot * [dict get $hbt track_pitch])}]
}

# Outer edge of the outermost track of a band.
proc ::felqo::leaf::hbt_band_edge {band} {
    variable hbt
    set last [expr {[dict get $hbt slots] - 1}]
    return [expr {[hbt_track_y $band $last] + $band * [dict get $hbt track_width] / 2}]
}

# Via place, relative to the emitter centre, for a terminal on a slot.
proc ::felqo::leaf::hbt_via {terminal slot} {
    variable hbt
    switch -- $terminal {
        c { return [list [dict get $hbt c_jog_x] [hbt_track_y 1 $slot]] }
        e { return [list [dict get $hbt e_jog_x] [hbt_track_y 1 $slot]] }
        b { return [list [dict get $hbt b_jog_x] [hbt_track_y -1 $slot]] }
    }
    error "hbt_unit has no terminal '$terminal'"
}

# Band that each terminal reaches.
proc ::felqo::leaf::hbt_band {terminal} {
    return [dict get {c 1 e 1 b -1} $terminal]
}

# ---------------------------------------------------------------------------
# Magic drawing helpers
# ---------------------------------------------------------------------------

proc ::felqo::leaf::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc ::felqo::leaf::box_nm {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
}

proc ::felqo::leaf::paint_nm {layer x1 y1 x2 y2} {
    box_nm $x1 $y1 $x2 $y2
    paint $layer
}

proc ::felqo::leaf::place {cell instance x y} {
    box_nm $x $y $x $y
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $instance
    select clear
}

proc ::felqo::leaf::new_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "cell $name exists already"
    }
    cellname create $name
    load $name
}

# ---------------------------------------------------------------------------
# hbt_unit: kit core, Metal1 jogs and Metal2 tracks
# ---------------------------------------------------------------------------

proc ::felqo::leaf::draw_hbt_unit {} {
    variable hbt
    new_cell hbt_unit
    place [dict get $hbt core_cell] core 0 0

    lassign [hbt_box] x1 y1 x2 y2
    set half [expr {[dict get $hbt track_width] / 2}]
    set jog [expr {[dict get $hbt jog_width] / 2}]

    # tracks
    foreach band {1 -1} {
        for {set slot 0} {$slot < [dict get $hbt slots]} {incr slot} {
            set y [hbt_track_y $band $slot]
            paint_nm metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        }
    }

    # jogs from the collector, base and emitter to their bands
    set x [dict get $hbt c_jog_x]
    paint_nm metal1 [expr {$x - $jog}] [dict get $hbt c_pad_top] [expr {$x + $jog}] [hbt_band_edge 1]
    set x [dict get $hbt b_jog_x]
    paint_nm metal1 [expr {$x - $jog}] [hbt_band_edge -1] [expr {$x + $jog}] [dict get $hbt b_pad_bottom]
    paint_nm metal1 {*}[dict get $hbt e_strap]
    set x [dict get $hbt e_jog_x]
    paint_nm metal1 [expr {$x - $jog}] [lindex [dict get $hbt e_strap] 1] [expr {$x + $jog}] [hbt_band_edge 1]

    # substrate ring contacted on both sides and strapped to the tie slot of each band
    lassign [dict get $hbt tie_strip] sx1 sy1 sx2 sy2
    set tie_slot [expr {[dict get $hbt slots] - 1}]
    foreach side {1 -1} {
        set xa [expr {$side * $sx1}]
        set xb [expr {$side * $sx2}]
        set left [expr {min($xa, $xb)}]
        set right [expr {max($xa, $xb)}]
        set inset [dict get $hbt tie_inset]
        paint_nm metal1 $left [hbt_band_edge -1] $right [hbt_band_edge 1]
        paint_nm psc [expr {$left + $inset}] [expr {$sy1 + $inset}] [expr {$right - $inset}] [expr {$sy2 - $inset}]
        foreach band {1 -1} {
            set y [hbt_track_y $band $tie_slot]
            set x [expr {$side * [dict get $hbt tie_via_x]}]
            paint_nm via1 [expr {$x - $jog}] [expr {$y - $half}] [expr {$x + $jog}] [expr {$y + $half}]
        }
    }

    return hbt_unit
}

# ---------------------------------------------------------------------------
# Guard ring segments: straight pieces and a corner, tap under Metal1
# ---------------------------------------------------------------------------

proc ::felqo::leaf::guard_tap {type} {
    switch -- $type {
        ptap { return psc }
        ntap { return nsc }
    }
    error "no guard segment of type '$type'"
}

proc ::felqo::leaf::draw_guard_corner {type} {
    variable guard
    set name guard_${type}_corner
    new_cell $name
    set w [dict get $guard width]
    paint_nm [guard_tap $type] 0 0 $w $w
    return $name
}

proc ::felqo::leaf::draw_guard_straight {type direction length} {
    variable guard
    set name guard_${type}_${direction}$length
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return $name
    }
    new_cell $name
    set w [dict get $guard width]
    switch -- $direction {
        h { paint_nm [guard_tap $type] 0 0 $length $w }
        v { paint_nm [guard_tap $type] 0 0 $w $length }
        default { error "guard segment direction '$direction' is neither h nor v" }
    }
    return $name
}
