# ---------------------------------------------------------------------------
# plan.tcl
# Tile plan: unit places, track slots, exits and ring
# ---------------------------------------------------------------------------

namespace eval ::felqo {}

# Nets of one unit, by terminal, for a member or a dummy.
proc ::felqo::unit_nets {structure member} {
    set tie [dict get $structure dummies tie]
    set nets [dict create]
    foreach terminal {c b e} {
        if {$member eq "dummy"} {
            dict set nets $terminal $tie
        } else {
            dict set nets $terminal [dict get $structure members $member $terminal]
        }
    }
    return $nets
}

# Give each net of a row a slot of one band. The tie net takes the
# outermost slot, so that every dummy reaches it at the same place; the
# other nets fill from the device outwards, and spare slots carry the tie.
proc ::felqo::assign_slots {structure row_label nets_in_order band_name} {
    set slots [dict get $::felqo::leaf::hbt slots]
    set tie [dict get $structure dummies tie]
    set signals [list]
    foreach net $nets_in_order {
        if {$net ne $tie && $net ni $signals} {
            lappend signals $net
        }
    }
    if {[llength $signals] > $slots - 1} {
        refuse [dict get $structure name] pattern \
            "$row_label needs [llength $signals] $band_name tracks besides the tie, hbt_unit has [expr {$slots - 1}]"
    }
    set assigned [list]
    for {set slot 0} {$slot < $slots} {incr slot} {
        lappend assigned [expr {$slot < [llength $signals] ? [lindex $signals $slot] : $tie}]
    }
    return $assigned
}

proc ::felqo::plan {structure} {
    set name [dict get $structure name]
    if {[dict get $structure device] ne "npn13G2"} {
        refuse $name device "[dict get $structure device] has no leaf cell yet"
    }
    if {[dict get $structure unit nx] != 1} {
        refuse $name unit "hbt_unit holds an npn13G2 of nx 1 only"
    }

    set pattern [dict get $structure pattern]
    set dummy_rows [dict get $structure dummies rows]
    set dummy_columns [dict get $structure dummies columns]
    set columns [expr {[llength [lindex $pattern 0]] + 2 * $dummy_columns}]
    set rows [expr {[llength $pattern] + 2 * $dummy_rows}]

    lassign [::felqo::leaf::hbt_box] bx1 by1 bx2 by2
    set pitch_x [expr {$bx2 - $bx1}]
    set pitch_y [expr {$by2 - $by1}]

    # members and dummies on the grid; grid row 0 is the bottom row
    set units [list]
    set count [dict create]
    set dummy_count 0
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        for {set column 0} {$column < $columns} {incr column} {
            set pattern_row [expr {$rows - 1 - $dummy_rows - $row}]
            set pattern_column [expr {$column - $dummy_columns}]
            if {$pattern_row < 0 || $pattern_row >= [llength $pattern]
                    || $pattern_column < 0 || $pattern_column >= [llength [lindex $pattern 0]]} {
                set member dummy
                set instance D[incr dummy_count]
            } else {
                set member [lindex $pattern $pattern_row $pattern_column]
                dict incr count $member
                set instance ${member}_[dict get $count $member]
            }
            lappend units [dict create instance $instance member $member row $row column $column \
                x [expr {$column * $pitch_x - $bx1}] y [expr {$row * $pitch_y - $by1}] \
                nets [unit_nets $structure $member]]
        }
    }

    # track slots of each row
    set slot_nets [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set top [list]
        set bottom [list]
        foreach unit $units {
            if {[dict get $unit row] != $row} continue
            lappend top [dict get $unit nets c] [dict get $unit nets e]
            lappend bottom [dict get $unit nets b]
        }
        set label "row [expr {$rows - $dummy_rows - $row}]"
        dict set slot_nets $row 1 [assign_slots $structure $label $top top]
        dict set slot_nets $row -1 [assign_slots $structure $label $bottom bottom]
    }

    # a via from each terminal to the slot of its net
    set vias [list]
    foreach unit $units {
        set row [dict get $unit row]
        foreach terminal {c e b} {
            set band [::felqo::leaf::hbt_band $terminal]
            set net [dict get $unit nets $terminal]
            set slot [lsearch -exact [dict get $slot_nets $row $band] $net]
            lassign [::felqo::leaf::hbt_via $terminal $slot] dx dy
            lappend vias [dict create net $net \
                x [expr {[dict get $unit x] + $dx}] y [expr {[dict get $unit y] + $dy}]]
        }
    }

    # Metal3 exits at the right edge of the array
    set exits [dict get $::felqo::leaf::exits]
    set array_right [expr {$columns * $pitch_x}]
    set array_top [expr {$rows * $pitch_y}]
    set nets [dict get $structure nets]
    set exit_x [dict create]
    set first [expr {$array_right + [dict get $exits gap] + [dict get $exits width] / 2}]
    foreach net $nets {
        dict set exit_x $net [expr {$first + [llength [dict keys $exit_x]] * [dict get $exits pitch]}]
    }
    set track_end [expr {$first + ([llength $nets] - 1) * [dict get $exits pitch] \
        + [dict get $exits width] / 2 + [dict get $exits tail]}]

    # tracks, with their extension to the exits and a via at their own exit
    set tracks [list]
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [expr {$row * $pitch_y - $by1}]
        foreach band {1 -1} {
            set slot 0
            foreach net [dict get $slot_nets $row $band] {
                set y [expr {$y0 + [::felqo::leaf::hbt_track_y $band $slot]}]
                lappend tracks [dict create net $net row $row band $band slot $slot y $y \
                    x1 $array_right x2 $track_end]
                incr slot
            }
        }
    }

    # guard ring around the array and exits
    set gap [dict get $::felqo::leaf::guard gap]
    set width [dict get $::felqo::leaf::guard width]
    set inner [list [expr {-$gap}] [expr {-$gap}] [expr {$track_end + $gap}] [expr {$array_top + $gap}]]
    lassign $inner ix1 iy1 ix2 iy2
    set outer [list [expr {$ix1 - $width}] [expr {$iy1 - $width}] [expr {$ix2 + $width}] [expr {$iy2 + $width}]]

    return [dict create name $name structure $structure columns $columns rows $rows \
        pitch [list $pitch_x $pitch_y] units $units slot_nets $slot_nets vias $vias \
        exit_x $exit_x exit_width [dict get $exits width] tracks $tracks track_width [dict get $::felqo::leaf::hbt track_width] \
        ring [dict create type [dict get $structure guard type] net [dict get $structure guard net] \
                  inner $inner outer $outer width $width] \
        box $outer]
}
