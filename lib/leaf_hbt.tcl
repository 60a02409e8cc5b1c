# ---------------------------------------------------------------------------
# leaf_hbt.tcl
# hbt_unit: one npn13G2 with its straps and tracks
# ---------------------------------------------------------------------------

namespace eval ::felqo::leaf::hbt {
    namespace path ::felqo::leaf

    # in nm about the emitter centre of the kit core
    variable geometry {
        core_cell     npn13G2_core
        core_box      {-3350 -3330 3350 3780}
        margin        200
        track_width   300
        track_pitch   600
        track_first   1200
        slots         4
        slots_max     5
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
}

# ---------------------------------------------------------------------------
# Questions of the tiler
# ---------------------------------------------------------------------------

proc ::felqo::leaf::hbt::accept {structure} {
    set name [dict get $structure name]
    if {[dict get $structure unit nx] != 1} {
        ::felqo::refuse $name unit "hbt_unit holds an npn13G2 of nx 1 only"
    }
    if {[dict get $structure guard type] ne "ptap"} {
        ::felqo::refuse $name guard "an npn13G2 structure needs a ptap ring, which is its substrate tie"
    }
    if {[dict get $structure dummies tie] ne [dict get $structure guard net]} {
        ::felqo::refuse $name dummies "an npn13G2 structure ties its dummies to the ring net [dict get $structure guard net], because each unit straps its substrate ring to the tie track"
    }
}

# Unit box: the core box grown by the margin on all four sides.
proc ::felqo::leaf::hbt::box {} {
    variable geometry
    lassign [dict get $geometry core_box] x1 y1 x2 y2
    set m [dict get $geometry margin]
    return [list [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]]
}

# Top-band slots: four, or one more than the collector and emitter nets
# of the busiest row, up to the five that the unit height holds; the
# tiler refuses a row that needs more. The bottom band keeps four.
proc ::felqo::leaf::hbt::top_slots {structure} {
    variable geometry
    set tie [dict get $structure dummies tie]
    set most 0
    foreach row [dict get $structure pattern] {
        set nets [list]
        foreach entry $row {
            if {$entry eq "-"} continue
            foreach terminal {c e} {
                set net [dict get $structure members $entry $terminal]
                if {$net ne $tie && $net ni $nets} {
                    lappend nets $net
                }
            }
        }
        set most [expr {max($most, [llength $nets])}]
    }
    return [expr {min([dict get $geometry slots_max], max([dict get $geometry slots], $most + 1))}]
}

proc ::felqo::leaf::hbt::slots {structure band} {
    variable geometry
    return [expr {$band > 0 ? [top_slots $structure] : [dict get $geometry slots]}]
}

proc ::felqo::leaf::hbt::cells {structure} {
    variable geometry
    set vias [list [list c [dict get $geometry c_jog_x]] [list e [dict get $geometry e_jog_x]] \
        [list b [dict get $geometry b_jog_x]]]
    set cell [dict create box [box] vias $vias]
    return [dict create unit $cell dummy $cell]
}

proc ::felqo::leaf::hbt::bands {structure} {
    variable geometry
    set band [dict create first [dict get $geometry track_first] pitch [dict get $geometry track_pitch] \
        width [dict get $geometry track_width] via_width [dict get $geometry jog_width]]
    return [dict create 1 [dict merge $band [dict create slots [slots $structure 1]]] \
        -1 [dict merge $band [dict create slots [slots $structure -1]]]]
}

# Tracks come from the tiler, trimmed to each net's reach.
proc ::felqo::leaf::hbt::trimmed {} {
    return 1
}

proc ::felqo::leaf::hbt::terminal_band {terminal} {
    return [dict get {c 1 e 1 b -1} $terminal]
}

proc ::felqo::leaf::hbt::role {structure member column columns} {
    return [expr {$member eq "dummy" ? "dummy" : "unit"}]
}

proc ::felqo::leaf::hbt::nets {structure role member} {
    return [unit_nets $structure $member {c b e}]
}

proc ::felqo::leaf::hbt::line {structure unit} {
    set nets [dict get $unit nets]
    return [format "X%-8s %s %s %s %s npn13G2 Nx=1" [dict get $unit instance] \
        [dict get $nets c] [dict get $nets b] [dict get $nets e] [dict get $structure guard net]]
}

proc ::felqo::leaf::hbt::ring {structure} {
    return [dict create tap psc well none]
}

# ---------------------------------------------------------------------------
# Drawing: kit core, Metal1 jogs and Metal2 tracks
# ---------------------------------------------------------------------------

proc ::felqo::leaf::hbt::track_y {band slot} {
    variable geometry
    return [expr {$band * ([dict get $geometry track_first] + $slot * [dict get $geometry track_pitch])}]
}

# Outer edge of the outermost track of a band.
proc ::felqo::leaf::hbt::band_edge {structure band} {
    variable geometry
    set last [expr {[slots $structure $band] - 1}]
    return [expr {[track_y $band $last] + $band * [dict get $geometry track_width] / 2}]
}

proc ::felqo::leaf::hbt::draw {structure inputs} {
    variable geometry
    set core_gds [dict get $inputs core]
    if {[lsearch -exact [cellname list allcells] [dict get $geometry core_cell]] < 0} {
        gds readonly true
        gds read $core_gds
    }
    if {[lsearch -exact [cellname list allcells] [dict get $geometry core_cell]] < 0} {
        error "$core_gds holds no cell [dict get $geometry core_cell]"
    }

    # one unit cell for each top-band height, shared by the structures of a block
    set top [slots $structure 1]
    set unit [expr {$top == [dict get $geometry slots] ? "hbt_unit" : "hbt_unit_t$top"}]
    if {[lsearch -exact [cellname list allcells] $unit] >= 0} {
        return [dict create unit $unit dummy $unit]
    }
    new_cell $unit
    place [dict get $geometry core_cell] core 0 0

    set half [expr {[dict get $geometry track_width] / 2}]
    set jog [expr {[dict get $geometry jog_width] / 2}]

    # jogs from the collector, base and emitter to their bands
    set x [dict get $geometry c_jog_x]
    paint_nm metal1 [expr {$x - $jog}] [dict get $geometry c_pad_top] [expr {$x + $jog}] [band_edge $structure 1]
    set x [dict get $geometry b_jog_x]
    paint_nm metal1 [expr {$x - $jog}] [band_edge $structure -1] [expr {$x + $jog}] [dict get $geometry b_pad_bottom]
    paint_nm metal1 {*}[dict get $geometry e_strap]
    set x [dict get $geometry e_jog_x]
    paint_nm metal1 [expr {$x - $jog}] [lindex [dict get $geometry e_strap] 1] [expr {$x + $jog}] [band_edge $structure 1]

    # substrate ring contacted on both sides and strapped to the tie slot of each band
    lassign [dict get $geometry tie_strip] sx1 sy1 sx2 sy2
    foreach side {1 -1} {
        set xa [expr {$side * $sx1}]
        set xb [expr {$side * $sx2}]
        set left [expr {min($xa, $xb)}]
        set right [expr {max($xa, $xb)}]
        set inset [dict get $geometry tie_inset]
        paint_nm metal1 $left [band_edge $structure -1] $right [band_edge $structure 1]
        paint_nm psc [expr {$left + $inset}] [expr {$sy1 + $inset}] [expr {$right - $inset}] [expr {$sy2 - $inset}]
        foreach band {1 -1} {
            set y [track_y $band [expr {[slots $structure $band] - 1}]]
            set x [expr {$side * [dict get $geometry tie_via_x]}]
            paint_nm via1 [expr {$x - $jog}] [expr {$y - $half}] [expr {$x + $jog}] [expr {$y + $half}]
        }
    }

    return [dict create unit $unit dummy $unit]
}
