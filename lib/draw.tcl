# ---------------------------------------------------------------------------
# draw.tcl
# Magic drawing of a tile plan
# ---------------------------------------------------------------------------

namespace eval ::felqo {}

proc ::felqo::draw {plan inputs} {
    set name [dict get $plan name]
    set structure [dict get $plan structure]
    set leaf [dict get $plan leaf]

    # leaf cells
    set cells [${leaf}::draw $structure $inputs]

    set ring [dict get $plan ring]
    set tap [dict get $ring tap]
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    set corner [::felqo::leaf::draw_guard_corner $tap]
    set horizontal [::felqo::leaf::draw_guard_straight $tap h [expr {$ix2 - $ix1}]]
    set vertical [::felqo::leaf::draw_guard_straight $tap v [expr {$iy2 - $iy1}]]

    ::felqo::leaf::new_cell $name

    # units
    foreach unit [dict get $plan units] {
        ::felqo::leaf::place [dict get $cells [dict get $unit role]] [dict get $unit instance] \
            [dict get $unit x] [dict get $unit y]
    }

    # terminal vias
    foreach via [dict get $plan vias] {
        set x [dict get $via x]
        set y [dict get $via y]
        set half_x [expr {[dict get $via width] / 2}]
        set half_y [expr {[dict get $via height] / 2}]
        ::felqo::leaf::paint_nm via1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }

    # track extensions and exit vias
    set exit_half [expr {[dict get $plan exit_width] / 2}]
    foreach track [dict get $plan tracks] {
        set y [dict get $track y]
        set track_half [expr {[dict get $track width] / 2}]
        ::felqo::leaf::paint_nm metal2 [dict get $track x1] [expr {$y - $track_half}] [dict get $track x2] [expr {$y + $track_half}]
        set x [dict get $plan exit_x [dict get $track net]]
        ::felqo::leaf::paint_nm via2 [expr {$x - $exit_half}] [expr {$y - $track_half}] [expr {$x + $exit_half}] [expr {$y + $track_half}]
    }

    # exits on Metal3, across the ring
    dict for {net x} [dict get $plan exit_x] {
        ::felqo::leaf::paint_nm metal3 [expr {$x - $exit_half}] $oy1 [expr {$x + $exit_half}] $oy2
    }

    # guard ring, in its well where it has one
    ::felqo::leaf::place $corner guard_sw $ox1 $oy1
    ::felqo::leaf::place $corner guard_se $ix2 $oy1
    ::felqo::leaf::place $corner guard_nw $ox1 $iy2
    ::felqo::leaf::place $corner guard_ne $ix2 $iy2
    ::felqo::leaf::place $horizontal guard_s $ix1 $oy1
    ::felqo::leaf::place $horizontal guard_n $ix1 $iy2
    ::felqo::leaf::place $vertical guard_w $ox1 $iy1
    ::felqo::leaf::place $vertical guard_e $ix2 $iy1
    if {[dict get $ring well] ne "none"} {
        ::felqo::leaf::paint_nm [dict get $ring well] {*}[dict get $plan box]
    }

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
