# ---------------------------------------------------------------------------
# leaf_mim.tcl
# mim_unit: one cap_cmim with its plates, stacks and tracks
# ---------------------------------------------------------------------------

namespace eval ::felqo::leaf::mim {
    namespace path ::felqo::leaf

    # in nm about the MIM centre
    variable geometry {
        plate_margin   600
        plate_gap      240
        wide_gap       600
        wide_plate     10000
        slit_plate     30000
        top_inset      100
        top_width      1640
        top_cover      320
        island         620
        island_lift    1120
        via4_space     810
        via            300
        cut_margin     5
        pad_width      500
        bridge_width   400
        column_width   310
        track_width    200
        track_pitch    410
        track_space    210
        slots          4
        endcap         145
        t_column_x     0
        b_column_x     600
    }
}

# ---------------------------------------------------------------------------
# Questions of the tiler
# ---------------------------------------------------------------------------

proc ::felqo::leaf::mim::accept {structure} {
    variable geometry
    set name [dict get $structure name]
    set top [dict get $geometry top_width]
    set least [dict create w [expr {($top + 2 * [dict get $geometry top_inset]) / 1000.0}] l [expr {$top / 1000.0}]]
    set most [expr {([dict get $geometry slit_plate] - 2 * [dict get $geometry plate_margin]) / 1000.0}]
    foreach key {w l} {
        set size [dict get $structure unit $key]
        set nm [expr {round($size * 1000)}]
        if {abs($size * 1000 - $nm) > 1e-6 || $nm % 10 != 0} {
            ::felqo::refuse $name unit "$key must be a multiple of 0.01 um, so that the MIM centre stays on the 5 nm grid"
        }
        if {$size < [dict get $least $key]} {
            ::felqo::refuse $name unit "$key must be at least [dict get $least $key] um, so that the TopMetal1 plate is 1.64 um wide (TM1.a)"
        }
        if {$size > $most} {
            ::felqo::refuse $name unit "$key must be at most $most um, so that the Metal5 plate needs no slits (Slt.c)"
        }
    }
    if {[dict get $structure unit w] * [dict get $structure unit l] > 5625} {
        ::felqo::refuse $name unit "a MIM of more than 5625 um2 breaks MIM.g"
    }
    if {[dict get $structure dummies rows] != 0 || [dict get $structure dummies columns] != 0} {
        ::felqo::refuse $name dummies "mim_unit takes no dummies (rows 0 columns 0)"
    }
    if {[dict get $structure guard type] ne "ptap"} {
        ::felqo::refuse $name guard "a cap_cmim structure needs a ptap ring"
    }
}

# Half sizes of the MIM.
proc ::felqo::leaf::mim::half {structure} {
    return [list [expr {round([dict get $structure unit w] * 1000) / 2}] \
                [expr {round([dict get $structure unit l] * 1000) / 2}]]
}

# Space between the Metal5 plates of abutting units: M5.e, or M5.f once
# a plate is wider than 10 um.
proc ::felqo::leaf::mim::plate_gap {structure} {
    variable geometry
    lassign [half $structure] a h
    set plate [expr {2 * max($a, $h) + 2 * [dict get $geometry plate_margin]}]
    return [dict get $geometry [expr {$plate > [dict get $geometry wide_plate] ? "wide_gap" : "plate_gap"}]]
}

# Edge of the Metal5 plate on the side of a band, where the stacks begin.
proc ::felqo::leaf::mim::plate_edge {structure side} {
    variable geometry
    lassign [half $structure] a h
    return [expr {$side * ($h + [dict get $geometry plate_margin])}]
}

proc ::felqo::leaf::mim::track_y {structure band slot} {
    variable geometry
    set first [expr {[plate_edge $structure 1] + [dict get $geometry via] \
        + [dict get $geometry track_space] + [dict get $geometry track_width] / 2}]
    return [expr {$band * ($first + $slot * [dict get $geometry track_pitch])}]
}

proc ::felqo::leaf::mim::box {structure} {
    variable geometry
    lassign [half $structure] a h
    set x [expr {$a + [dict get $geometry plate_margin] + [plate_gap $structure] / 2}]
    set y [expr {[track_y $structure 1 [expr {[dict get $geometry slots] - 1}]] \
        + [dict get $geometry track_width] / 2 + [dict get $geometry track_space] / 2}]
    return [list [expr {-$x}] [expr {-$y}] $x $y]
}

proc ::felqo::leaf::mim::cells {structure} {
    variable geometry
    set vias [list [list t [dict get $geometry t_column_x]] [list b [dict get $geometry b_column_x]]]
    return [dict create unit [dict create box [box $structure] vias $vias]]
}

proc ::felqo::leaf::mim::bands {structure} {
    variable geometry
    set band [dict create first [track_y $structure 1 0] pitch [dict get $geometry track_pitch] \
        width [dict get $geometry track_width] slots [dict get $geometry slots] \
        via_width [dict get $geometry via] shield 1]
    return [dict create 1 $band -1 $band]
}

proc ::felqo::leaf::mim::terminal_band {terminal} {
    return [dict get {t 1 b -1} $terminal]
}

proc ::felqo::leaf::mim::role {structure member column columns} {
    return unit
}

# A dummy place, which only the own checks ask about, has both plates on
# the tie net.
proc ::felqo::leaf::mim::nets {structure role member} {
    return [unit_nets $structure $member {t b}]
}

proc ::felqo::leaf::mim::line {structure unit} {
    set nets [dict get $unit nets]
    return [format "X%-8s %s %s cap_cmim w=%gu l=%gu" [dict get $unit instance] \
        [dict get $nets t] [dict get $nets b] [dict get $structure unit w] [dict get $structure unit l]]
}

proc ::felqo::leaf::mim::ring {structure} {
    return [dict create tap psc well none]
}

# ---------------------------------------------------------------------------
# Drawing: MIM, plates, via stacks, Metal1 columns and Metal2 tracks
# ---------------------------------------------------------------------------

proc ::felqo::leaf::mim::paint_tracks {structure} {
    variable geometry
    lassign [box $structure] x1 - x2
    set half [expr {[dict get $geometry track_width] / 2}]
    foreach band {1 -1} {
        for {set slot 0} {$slot < [dict get $geometry slots]} {incr slot} {
            set y [track_y $structure $band $slot]
            paint_nm metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        }
    }
}

# Stack from a plate to the Metal1 column of its band, side 1 for the top
# plate and -1 for the bottom plate. Via1 to Via3 sit on pads just off
# the Metal5 plate, and the Metal4 bridge runs on to Via4 at y_via4. The
# cuts are painted 5 nm short of the pads in y, because Magic's own rules
# want metal around a contact on every side.
proc ::felqo::leaf::mim::paint_stack {structure x side y_via4} {
    variable geometry
    set via [dict get $geometry via]
    set inner [expr {$via / 2 - [dict get $geometry cut_margin]}]
    set near [plate_edge $structure $side]
    set y [expr {$near + $side * $via / 2}]
    set pad [expr {[dict get $geometry pad_width] / 2}]
    foreach metal {metal1 metal2 metal3} {
        paint_nm $metal [expr {$x - $pad}] [expr {$y - $via / 2}] [expr {$x + $pad}] [expr {$y + $via / 2}]
    }
    foreach cut {via1 via2 via3} {
        paint_nm $cut [expr {$x - $via / 2}] [expr {$y - $inner}] [expr {$x + $via / 2}] [expr {$y + $inner}]
    }

    set bridge [expr {[dict get $geometry bridge_width] / 2}]
    set ends [list [expr {$y - $via / 2}] [expr {$y + $via / 2}] [expr {$y_via4 - $via / 2}] [expr {$y_via4 + $via / 2}]]
    paint_nm metal4 [expr {$x - $bridge}] [tcl::mathfunc::min {*}$ends] [expr {$x + $bridge}] [tcl::mathfunc::max {*}$ends]
    paint_nm via4 [expr {$x - $via / 2}] [expr {$y_via4 - $via / 2}] [expr {$x + $via / 2}] [expr {$y_via4 + $via / 2}]

    # Metal1 column on through every track of the band
    set half [expr {[dict get $geometry column_width] / 2}]
    set far [expr {[track_y $structure $side [expr {[dict get $geometry slots] - 1}]] \
        + $side * [dict get $geometry endcap]}]
    paint_nm metal1 [expr {$x - $half}] [expr {min($near, $far)}] [expr {$x + $half}] [expr {max($near, $far)}]
}

proc ::felqo::leaf::mim::draw {structure inputs} {
    variable geometry
    lassign [half $structure] a h
    set margin [dict get $geometry plate_margin]
    set inset [dict get $geometry top_inset]
    set via [dict get $geometry via]

    new_cell mim_unit
    paint_tracks $structure

    # Bottom plate, MIM and the top plate's Vmim field. The field is inset
    # only at the sides, where the TopMetal1 of the next unit lies 1.64 um
    # away (TM1.b).
    paint_nm metal5 [expr {-$a - $margin}] [expr {-$h - $margin}] [expr {$a + $margin}] [expr {$h + $margin}]
    paint_nm mimcap [expr {-$a}] [expr {-$h}] $a $h
    paint_nm mimcc [expr {-$a + $inset}] [expr {-$h}] [expr {$a - $inset}] $h

    # Top plate: TopMetal1 out over the plate edge to TopVia1 on a Metal5
    # island. The island keeps Magic's 1.117 um between TopVia1 and mimcc.
    set x [dict get $geometry t_column_x]
    set island [dict get $geometry island]
    set island_bottom [expr {$h + [dict get $geometry island_lift]}]
    set island_y [expr {$island_bottom + $island / 2}]
    set island_top [expr {$island_bottom + $island}]
    paint_nm metal5 [expr {$x - $island / 2}] $island_bottom [expr {$x + $island / 2}] $island_top
    paint_nm via5 [expr {$x - $island / 2}] $island_bottom [expr {$x + $island / 2}] $island_top
    set top [expr {[dict get $geometry top_width] / 2}]
    paint_nm metal6 [expr {$x - $top}] 0 [expr {$x + $top}] [expr {$island_top + [dict get $geometry top_cover]}]
    paint_stack $structure $x 1 $island_y

    # Bottom plate: a Metal5 tab down to Via4, 0.81 um off the MIM as
    # Magic asks
    set x [dict get $geometry b_column_x]
    set y_via4 [expr {-$h - [dict get $geometry via4_space] - $via / 2}]
    set tab [expr {[dict get $geometry bridge_width] / 2}]
    paint_nm metal5 [expr {$x - $tab}] [expr {$y_via4 - $via / 2}] [expr {$x + $tab}] [plate_edge $structure -1]
    paint_stack $structure $x -1 $y_via4

    return [dict create unit mim_unit]
}
