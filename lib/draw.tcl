# ---------------------------------------------------------------------------
# draw.tcl
# Magic drawing of a tile plan
# ---------------------------------------------------------------------------

namespace eval ::felqo {}

proc ::felqo::draw {plan core_gds} {
    set name [dict get $plan name]

    # leaf cells
    gds readonly true
    gds read $core_gds
    if {[lsearch -exact [cellname list allcells] [dict get $::felqo::leaf::hbt core_cell]] < 0} {
        error "$core_gds holds no cell [dict get $::felqo::leaf::hbt core_cell]"
    }
    ::felqo::leaf::draw_hbt_unit

    set ring [dict get $plan ring]
    set type [dict get $ring type]
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    set corner [::felqo::leaf::draw_guard_corner $type]
    set horizontal [::felqo::leaf::draw_guard_straight $type h [expr {$ix2 - $ix1}]]
    set vertical [::felqo::leaf::draw_guard_straight $type v [expr {$iy2 - $iy1}]]

    ::felqo::leaf::new_cell $name

    # units
    foreach unit [dict get $plan units] {
        ::felqo::leaf::place hbt_unit [dict get $unit instance] [dict get $unit x] [dict get $unit y]
    }

    # terminal vias
    set half [expr {[dict get $::felqo::leaf::hbt jog_width] / 2}]
    set track_half [expr {[dict get $plan track_width] / 2}]
    foreach via [dict get $plan vias] {
        set x [dict get $via x]
        set y [dict get $via y]
        ::felqo::leaf::paint_nm via1 [expr {$x - $half}] [expr {$y - $track_half}] [expr {$x + $half}] [expr {$y + $track_half}]
    }

    # track extensions and exit vias
    set exit_half [expr {[dict get $plan exit_width] / 2}]
    foreach track [dict get $plan tracks] {
        set y [dict get $track y]
        ::felqo::leaf::paint_nm metal2 [dict get $track x1] [expr {$y - $track_half}] [dict get $track x2] [expr {$y + $track_half}]
        set x [dict get $plan exit_x [dict get $track net]]
        ::felqo::leaf::paint_nm via2 [expr {$x - $exit_half}] [expr {$y - $track_half}] [expr {$x + $exit_half}] [expr {$y + $track_half}]
    }

    # exits on Metal3, across the ring
    dict for {net x} [dict get $plan exit_x] {
        ::felqo::leaf::paint_nm metal3 [expr {$x - $exit_half}] $oy1 [expr {$x + $exit_half}] $oy2
    }

    # guard ring
    ::felqo::leaf::place $corner guard_sw $ox1 $oy1
    ::felqo::leaf::place $corner guard_se $ix2 $oy1
    ::felqo::leaf::place $corner guard_nw $ox1 $iy2
    ::felqo::leaf::place $corner guard_ne $ix2 $iy2
    ::felqo::leaf::place $horizontal guard_s $ix1 $oy1
    ::felqo::leaf::place $horizontal guard_n $ix1 $iy2
    ::felqo::leaf::place $vertical guard_w $ox1 $iy1
    ::felqo::leaf::place $vertical guard_e $ix2 $iy1

    # ring net reaches its exit through stacked vias on the north and south sides
    set x [dict get $plan exit_x [dict get $ring net]]
    foreach {y1 y2} [list $oy1 $iy1 $iy2 $oy2] {
        ::felqo::leaf::paint_nm via1 [expr {$x - $exit_half}] $y1 [expr {$x + $exit_half}] $y2
        ::felqo::leaf::paint_nm via2 [expr {$x - $exit_half}] $y1 [expr {$x + $exit_half}] $y2
    }

    # port labels at the north end of each exit
    set index 0
    foreach net [dict get $plan structure nets] {
        set x [dict get $plan exit_x $net]
        ::felqo::leaf::box_nm [expr {$x - $exit_half}] [expr {$oy2 - 2 * $exit_half}] [expr {$x + $exit_half}] $oy2
        label $net c metal3
        port make [incr index]
    }
    select top cell
    return $name
}
