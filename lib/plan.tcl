# ---------------------------------------------------------------------------
# plan.tcl
# Tile plan: unit places, track slots, exits and ring
# ---------------------------------------------------------------------------

namespace eval ::felqo {}

# Give each net of a row a slot of one band. The tie net takes the
# outermost slot, so that every dummy reaches it at the same place; the
# other nets fill from the device outwards, and spare slots carry the tie.
# A shielded band puts a tie track after every signal track, so that no
# two signal nets run side by side.
proc ::felqo::assign_slots {structure row_label nets_in_order band_name slots cell_name {shield 0}} {
    set tie [dict get $structure dummies tie]
    set signals [list]
    foreach net $nets_in_order {
        if {$net ne $tie && $net ni $signals} {
            lappend signals $net
        }
    }
    set step [expr {$shield ? 2 : 1}]
    set room [expr {$shield ? $slots / 2 : $slots - 1}]
    if {[llength $signals] > $room} {
        refuse [dict get $structure name] pattern \
            "$row_label needs [llength $signals] $band_name tracks besides the tie, $cell_name has $room"
    }
    set assigned [list]
    for {set slot 0} {$slot < $slots} {incr slot} {
        set index [expr {$slot / $step}]
        if {$slot % $step == 0 && $index < [llength $signals]} {
            lappend assigned [lindex $signals $index]
        } else {
            lappend assigned $tie
        }
    }
    return $assigned
}

proc ::felqo::band_name {band} {
    return [expr {$band > 0 ? "top" : "bottom"}]
}

# Track centre of a slot, about the unit origin.
proc ::felqo::track_y {bands band slot} {
    return [expr {$band * ([dict get $bands $band first] + $slot * [dict get $bands $band pitch])}]
}

proc ::felqo::plan {structure} {
    set name [dict get $structure name]
    set leaf [::felqo::leaf::of $structure]
    ${leaf}::accept $structure
    set cells [${leaf}::cells $structure]
    set bands [${leaf}::bands $structure]

    set pattern [dict get $structure pattern]
    set dummy_rows [dict get $structure dummies rows]
    set dummy_columns [dict get $structure dummies columns]
    set columns [expr {[llength [lindex $pattern 0]] + 2 * $dummy_columns}]
    set rows [expr {[llength $pattern] + 2 * $dummy_rows}]

    # every cell of the leaf spans the same rows
    lassign [dict get $cells unit box] bx1 by1 bx2 by2
    dict for {role cell} $cells {
        lassign [dict get $cell box] cx1 cy1
        if {$cy1 != $by1 || [lindex [dict get $cell box] 3] != $by2} {
            error "leaf of [dict get $structure device]: cell $role spans other rows than the unit"
        }
    }
    set pitch_x [expr {$bx2 - $bx1}]
    set pitch_y [expr {$by2 - $by1}]

    # member of each grid place; grid row 0 is the bottom row
    set grid [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set pattern_row [expr {$rows - 1 - $dummy_rows - $row}]
            set pattern_column [expr {$column - $dummy_columns}]
            if {$pattern_row < 0 || $pattern_row >= [llength $pattern]
                    || $pattern_column < 0 || $pattern_column >= [llength [lindex $pattern 0]]} {
                dict set grid $row $column dummy
            } else {
                set entry [lindex $pattern $pattern_row $pattern_column]
                dict set grid $row $column [expr {$entry eq "-" ? "dummy" : $entry}]
            }
        }
    }

    # column edges from the widths of the cells in the top row
    set edges [list 0]
    for {set column 0} {$column < $columns} {incr column} {
        set role [${leaf}::role $structure [dict get $grid [expr {$rows - 1}] $column] $column $columns]
        lassign [dict get $cells $role box] cx1 - cx2
        lappend edges [expr {[lindex $edges end] + $cx2 - $cx1}]
    }

    # units, top row first
    set units [list]
    set count [dict create]
    set dummy_count 0
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        for {set column 0} {$column < $columns} {incr column} {
            set member [dict get $grid $row $column]
            set role [${leaf}::role $structure $member $column $columns]
            lassign [dict get $cells $role box] cx1 - cx2
            if {$cx2 - $cx1 != [lindex $edges $column+1] - [lindex $edges $column]} {
                error "leaf of [dict get $structure device]: cell $role does not fit column $column"
            }
            if {$member eq "dummy"} {
                set instance DUM[incr dummy_count]
            } else {
                dict incr count $member
                set instance ${member}_[dict get $count $member]
            }
            lappend units [dict create instance $instance member $member role $role row $row column $column \
                x [expr {[lindex $edges $column] - $cx1}] y [expr {$row * $pitch_y - $by1}] \
                nets [${leaf}::nets $structure $role $member]]
        }
    }

    # track slots of each row, nets in the order that the vias meet them
    set slot_nets [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set reached [dict create 1 {} -1 {}]
        foreach unit $units {
            if {[dict get $unit row] != $row} continue
            foreach via [dict get $cells [dict get $unit role] vias] {
                lassign $via terminal
                dict lappend reached [${leaf}::terminal_band $terminal] [dict get $unit nets $terminal]
            }
        }
        set label "row [expr {$rows - $dummy_rows - $row}]"
        foreach band {1 -1} {
            set shield [expr {[dict exists $bands $band shield] && [dict get $bands $band shield]}]
            dict set slot_nets $row $band [assign_slots $structure $label [dict get $reached $band] \
                [band_name $band] [dict get $bands $band slots] "the [dict get $structure device] leaf" $shield]
        }
    }

    # a via from each terminal to the slot of its net
    set vias [list]
    foreach unit $units {
        set row [dict get $unit row]
        foreach via [dict get $cells [dict get $unit role] vias] {
            lassign $via terminal dx
            set band [${leaf}::terminal_band $terminal]
            set net [dict get $unit nets $terminal]
            set slot [lsearch -exact [dict get $slot_nets $row $band] $net]
            lappend vias [dict create net $net band $band \
                x [expr {[dict get $unit x] + $dx}] y [expr {[dict get $unit y] + [track_y $bands $band $slot]}] \
                width [dict get $bands $band via_width] height [dict get $bands $band width]]
        }
    }

    # Metal3 exits at the right edge of the array
    set exits [dict get $::felqo::leaf::exits]
    set array_right [lindex $edges end]
    set array_top [expr {$rows * $pitch_y}]
    # A block that stacks structures gives them one exit order, so that
    # each net leaves every structure in the same slot; a slot of a net
    # that the structure lacks stays empty.
    set nets [dict get $structure nets]
    set order [expr {[dict exists $structure exits] ? [dict get $structure exits] : $nets}]
    set exit_x [dict create]
    set first [expr {$array_right + [dict get $exits gap] + [dict get $exits width] / 2}]
    set last 0
    foreach net $nets {
        set slot [lsearch -exact $order $net]
        dict set exit_x $net [expr {$first + $slot * [dict get $exits pitch]}]
        set last [expr {max($last, $slot)}]
    }
    set track_end [expr {$first + $last * [dict get $exits pitch] \
        + [dict get $exits width] / 2 + [dict get $exits tail]}]

    # Tracks, with a via at their own exit. A leaf that draws no tracks of
    # its own gets each signal track only from its first via to its exit,
    # which keeps Metal2 off the rest of the row and its capacitance off
    # the net; tie tracks run the whole row, past every dummy and strap.
    set trimmed [expr {[namespace which -command ${leaf}::trimmed] ne "" && [${leaf}::trimmed]}]
    set reach [dict create]
    foreach via $vias {
        set key [list [dict get $via y] [dict get $via net]]
        set left [expr {[dict get $via x] - [dict get $via width] / 2}]
        if {![dict exists $reach $key] || $left < [dict get $reach $key]} {
            dict set reach $key $left
        }
    }
    set tie [dict get $structure dummies tie]
    set tracks [list]
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [expr {$row * $pitch_y - $by1}]
        foreach band {1 -1} {
            set slot 0
            foreach net [dict get $slot_nets $row $band] {
                set y [expr {$y0 + [track_y $bands $band $slot]}]
                set x1 $array_right
                set x2 $track_end
                if {$trimmed} {
                    set x1 [lindex $edges 0]
                    if {$net ne $tie && [dict exists $reach [list $y $net]]} {
                        set x1 [dict get $reach [list $y $net]]
                    }
                    set x2 [expr {[dict get $exit_x $net] + [dict get $exits width] / 2 + [dict get $exits tail]}]
                }
                lappend tracks [dict create net $net row $row band $band slot $slot y $y \
                    width [dict get $bands $band width] x1 $x1 x2 $x2]
                incr slot
            }
        }
    }

    # guard ring around the array and exits, and the well that holds an ntap ring
    set ring [${leaf}::ring $structure]
    set gap [dict get $::felqo::leaf::guard gap]
    set width [dict get $::felqo::leaf::guard width]
    set inner [list [expr {-$gap}] [expr {-$gap}] [expr {$track_end + $gap}] [expr {$array_top + $gap}]]
    lassign $inner ix1 iy1 ix2 iy2
    set outer [list [expr {$ix1 - $width}] [expr {$iy1 - $width}] [expr {$ix2 + $width}] [expr {$iy2 + $width}]]
    set box $outer
    if {[dict get $ring well] ne "none"} {
        set margin [dict get $ring well_margin]
        lassign $outer ox1 oy1 ox2 oy2
        set box [list [expr {$ox1 - $margin}] [expr {$oy1 - $margin}] [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]]
    }

    return [dict create name $name structure $structure leaf $leaf columns $columns rows $rows \
        pitch [list $pitch_x $pitch_y] edges $edges units $units slot_nets $slot_nets vias $vias \
        exit_x $exit_x exit_width [dict get $exits width] tracks $tracks \
        ring [dict merge $ring [dict create type [dict get $structure guard type] net [dict get $structure guard net] \
                  inner $inner outer $outer width $width]] \
        exit_first $first exit_pitch [dict get $exits pitch] box $box]
}
