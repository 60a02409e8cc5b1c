# ---------------------------------------------------------------------------
# leaf_rppd.tcl
# rppd_unit: one vertical rppd bar with its heads and tracks
# ---------------------------------------------------------------------------

namespace eval ::felqo::leaf::rppd {
    namespace path ::felqo::leaf

    # In nm about the centre of the resistor body. The bar gap keeps the
    # SalBlock that Magic draws 0.2 um beside each body 0.2 um from the
    # next bar's heads (Sal.d).
    variable geometry {
        bar_gap        400
        head_cut       200
        cut            160
        cut_enclosure  70
        strap_overlap  50
        implant        180
        implant_gap    400
        track_width    300
        track_pitch    600
        track_offset   300
        row_gap        300
        column_width   300
    }
}

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

proc ::felqo::leaf::rppd::nm {um} {
    return [expr {round($um * 1000.0)}]
}

proc ::felqo::leaf::rppd::width {structure} {
    return [nm [dict get $structure unit w]]
}

proc ::felqo::leaf::rppd::length {structure} {
    return [nm [dict get $structure unit l]]
}

# Poly beyond each end of the body: cut row, its enclosure and the space
# that Rppd.c fixes between the body end and the cuts.
proc ::felqo::leaf::rppd::head {} {
    variable geometry
    return [expr {[dict get $geometry head_cut] + [dict get $geometry cut] + [dict get $geometry cut_enclosure]}]
}

# Signal nets of the busiest band of any row, plus the tie slot.
proc ::felqo::leaf::rppd::slots {structure} {
    set tie [dict get $structure dummies tie]
    set most 0
    foreach row [dict get $structure pattern] {
        foreach terminal {p n} {
            set signals [list]
            foreach member $row {
                set net [dict get $structure members $member $terminal]
                if {$net ne $tie && $net ni $signals} {
                    lappend signals $net
                }
            }
            set most [expr {max($most, [llength $signals])}]
        }
    }
    return [expr {$most + 1}]
}

proc ::felqo::leaf::rppd::track_y {structure band slot} {
    variable geometry
    set first [expr {[length $structure] / 2 + [dict get $geometry track_offset]}]
    return [expr {$band * ($first + $slot * [dict get $geometry track_pitch])}]
}

# Outer edge of the outermost track of a band.
proc ::felqo::leaf::rppd::band_edge {structure band} {
    variable geometry
    set last [expr {[slots $structure] - 1}]
    return [expr {[track_y $structure $band $last] + $band * [dict get $geometry track_width] / 2}]
}

# Outer edge of pSD and EXTBlock, the same at both ends.
proc ::felqo::leaf::rppd::implant_edge {structure} {
    variable geometry
    return [expr {[length $structure] / 2 + [head] + [dict get $geometry implant]}]
}

# Unit box. Stacked rows keep their tracks a row gap apart and their
# implants an implant gap apart, so that Magic's pSD never bridges them.
proc ::felqo::leaf::rppd::box {structure} {
    variable geometry
    set half_x [expr {([width $structure] + [dict get $geometry bar_gap]) / 2}]
    set half_y [expr {max([band_edge $structure 1] + [dict get $geometry row_gap] / 2,
                          [implant_edge $structure] + [dict get $geometry implant_gap] / 2)}]
    return [list [expr {-$half_x}] [expr {-$half_y}] $half_x $half_y]
}

# Sized name, so that tilings of other sizes can share one GDS.
proc ::felqo::leaf::rppd::cell_name {structure} {
    set w [string map {. p} [format %g [dict get $structure unit w]]]
    set l [string map {. p} [format %g [dict get $structure unit l]]]
    return rppd_unit_w${w}_l$l
}

# ---------------------------------------------------------------------------
# Questions of the tiler
# ---------------------------------------------------------------------------

proc ::felqo::leaf::rppd::accept {structure} {
    set name [dict get $structure name]
    foreach key {w l} rule {Rppd.a Rppd.e} {
        set value [dict get $structure unit $key]
        if {[nm $value] < 500} {
            ::felqo::refuse $name unit "rppd $key must be at least 0.5 um ($rule), not $value"
        }
        if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
            ::felqo::refuse $name unit "rppd $key must be a multiple of 0.01 um, so that the centred bar stays on the 5 nm grid, not $value"
        }
    }
    if {[dict get $structure dummies rows] != 0 || [dict get $structure dummies columns] != 1} {
        ::felqo::refuse $name dummies "rppd_unit takes one dummy bar at each end of a row (rows 0 columns 1)"
    }
    if {[dict get $structure guard type] ne "ptap"} {
        ::felqo::refuse $name guard "an rppd structure needs a ptap ring, whose net is the bulk terminal of every bar"
    }
}

proc ::felqo::leaf::rppd::cells {structure} {
    set cell [dict create box [box $structure] vias {{p 0} {n 0}}]
    return [dict create unit $cell dummy $cell]
}

proc ::felqo::leaf::rppd::bands {structure} {
    variable geometry
    set band [dict create first [track_y $structure 1 0] pitch [dict get $geometry track_pitch] \
        width [dict get $geometry track_width] slots [slots $structure] \
        via_width [dict get $geometry column_width]]
    return [dict create 1 $band -1 $band]
}

proc ::felqo::leaf::rppd::terminal_band {terminal} {
    return [dict get {p 1 n -1} $terminal]
}

proc ::felqo::leaf::rppd::role {structure member column columns} {
    return [expr {$member eq "dummy" ? "dummy" : "unit"}]
}

proc ::felqo::leaf::rppd::nets {structure role member} {
    return [unit_nets $structure $member {p n}]
}

proc ::felqo::leaf::rppd::line {structure unit} {
    set nets [dict get $unit nets]
    return [format "X%-8s %s %s %s rppd w=%gu l=%gu" [dict get $unit instance] \
        [dict get $nets p] [dict get $nets n] [dict get $structure guard net] \
        [dict get $structure unit w] [dict get $structure unit l]]
}

proc ::felqo::leaf::rppd::ring {structure} {
    return [dict create tap psc well none]
}

# ---------------------------------------------------------------------------
# Drawing: bar, heads, Metal1 columns, Metal2 tracks and implant hints
# ---------------------------------------------------------------------------

proc ::felqo::leaf::rppd::draw {structure inputs} {
    variable geometry
    set name [cell_name $structure]
    new_cell $name

    lassign [box $structure] x1 - x2 -
    set half_w [expr {[width $structure] / 2}]
    set half_l [expr {[length $structure] / 2}]
    set head_end [expr {$half_l + [head]}]
    set cut_low [expr {$half_l + [dict get $geometry head_cut]}]
    set cut_high [expr {$cut_low + [dict get $geometry cut]}]
    set inset [dict get $geometry cut_enclosure]
    set overlap [dict get $geometry strap_overlap]
    set column [expr {[dict get $geometry column_width] / 2}]
    set track [expr {[dict get $geometry track_width] / 2}]

    # body and heads
    paint_nm pres [expr {-$half_w}] [expr {-$half_l}] $half_w $half_l
    foreach band {1 -1} {
        set ends [list [expr {$band * $half_l}] [expr {$band * $head_end}]]
        paint_nm poly [expr {-$half_w}] [tcl::mathfunc::min {*}$ends] $half_w [tcl::mathfunc::max {*}$ends]

        # Square cuts only: Magic writes ContBar just under a
        # MASKHINTS_CONTBAR, which this cell never carries (CntB.h1).
        set cuts [list [expr {$band * $cut_low}] [expr {$band * $cut_high}]]
        paint_nm pc [expr {-$half_w + $inset}] [tcl::mathfunc::min {*}$cuts] \
            [expr {$half_w - $inset}] [tcl::mathfunc::max {*}$cuts]

        # Metal1 strap over the cuts and column through the band
        set strap [list [expr {$band * ($cut_low - $overlap)}] [expr {$band * ($cut_high + $overlap)}]]
        paint_nm metal1 [expr {-$half_w}] [tcl::mathfunc::min {*}$strap] $half_w [tcl::mathfunc::max {*}$strap]
        set reach [list [expr {$band * ($cut_low - $overlap)}] [band_edge $structure $band]]
        paint_nm metal1 [expr {-$column}] [tcl::mathfunc::min {*}$reach] $column [tcl::mathfunc::max {*}$reach]

        # tracks
        for {set slot 0} {$slot < [slots $structure]} {incr slot} {
            set y [track_y $structure $band $slot]
            paint_nm metal2 $x1 [expr {$y - $track}] $x2 [expr {$y + $track}]
        }
    }

    # The kit's EXTBLOCK rule writes nothing for pres (Magic 8.3.629), and
    # the deck stays silent without EXTBlock, so it comes from a mask hint.
    # The hint spans the unit, because blocks of single bars would stand
    # 0.04 um apart (EXTB.b). pSD takes the same hint to coincide (EXTB.c).
    set edge [implant_edge $structure]
    set implant [format "%.3f %.3f %.3f %.3f" [expr {$x1 / 1000.0}] [expr {-$edge / 1000.0}] \
        [expr {$x2 / 1000.0}] [expr {$edge / 1000.0}]]
    set units [units]
    units microns
    property MASKHINTS_EXTBLOCK $implant
    property MASKHINTS_PSD $implant
    units {*}$units

    return [dict create unit $name dummy $name]
}
