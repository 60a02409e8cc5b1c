# ---------------------------------------------------------------------------
# block.tcl
# Blocks: structures stacked on one exit bank
# ---------------------------------------------------------------------------

namespace eval ::felqo::block {
    variable keys {structures exits gap routes ports}
}

proc ::felqo::block::refuse {name step message} {
    return -code error -errorcode [list FELQO BLOCK $name $step] "block $name: $step: $message"
}

# Check a block description against the plans of its structures, which
# are given top first. Returns the placement: each structure's offset,
# each routed net's Metal3 run and each port's label box, in nm.
proc ::felqo::block::place {name body plans} {
    variable keys
    if {[catch {dict size $body}]} {
        refuse $name describe "not a list of key and value pairs"
    }
    foreach key $keys {
        if {![dict exists $body $key]} {
            refuse $name describe "key $key is missing"
        }
    }
    foreach key [dict keys $body] {
        if {$key ni $keys} {
            refuse $name describe "unknown key $key (known: [join $keys {, }])"
        }
    }
    set order [dict get $body exits]
    set gap [dict get $body gap]
    if {![string is integer -strict $gap] || $gap < 0} {
        refuse $name describe "gap must be a whole number of nm, not '$gap'"
    }
    if {[llength $plans] != [llength [dict get $body structures]]} {
        refuse $name place "[llength [dict get $body structures]] structures listed, [llength $plans] planned"
    }

    # every structure leaves on the block's exit bank
    set users [dict create]
    foreach plan $plans {
        set structure [dict get $plan structure]
        set cell [dict get $plan name]
        if {![dict exists $structure exits] || [dict get $structure exits] ne $order} {
            refuse $name place "structure $cell does not use the block's exit order ([join $order { }])"
        }
        foreach net [dict get $structure nets] {
            dict lappend users $net $cell
        }
    }

    # nets shared by structures are routed, and only those
    foreach net [dict get $body routes] {
        if {![dict exists $users $net] || [llength [dict get $users $net]] < 2} {
            set found [expr {[dict exists $users $net] ? [join [dict get $users $net] {, }] : "no structure"}]
            refuse $name route "net $net is listed as a route but leaves only $found"
        }
    }
    dict for {net cells} $users {
        if {[llength $cells] > 1 && $net ni [dict get $body routes]} {
            refuse $name route "net $net leaves [join $cells {, }] but is not routed"
        }
    }
    foreach net [dict get $body ports] {
        if {![dict exists $users $net]} {
            refuse $name label "port $net leaves no structure, so its label would lie off metal"
        }
    }

    # Stack top first, the gap between guard rings, so that every exit
    # crosses the same run to its neighbour; a well margin must fit in it.
    # Exit banks line up on the block's slots.
    set placed [list]
    set top 0
    set left {}
    foreach plan $plans {
        lassign [dict get $plan box] x1 y1 x2 y2
        lassign [dict get $plan ring outer] - ry1 - ry2
        if {$ry1 - $y1 > $gap / 2 || $y2 - $ry2 > $gap / 2} {
            refuse $name place "structure [dict get $plan name] reaches [expr {max($ry1 - $y1, $y2 - $ry2)}] nm past its ring, more than half the gap"
        }
        set dx [expr {-[dict get $plan exit_first]}]
        set dy [expr {$top - $ry2}]
        lappend placed [dict create cell [dict get $plan name] dx $dx dy $dy \
            box [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] \
            ring [lmap {x y} [dict get $plan ring outer] {list [expr {$x + $dx}] [expr {$y + $dy}]}]]
        set top [expr {$ry1 + $dy - $gap}]
        set left [expr {$left eq "" ? $x1 + $dx : min($left, $x1 + $dx)}]
    }

    # shift so that the block starts at the origin
    set shift_x [expr {-$left}]
    set shift_y [expr {-[tcl::mathfunc::min {*}[lmap item $placed {lindex [dict get $item box] 1}]]}]
    set plan0 [lindex $plans 0]
    set pitch [dict get $plan0 exit_pitch]
    set width [dict get $plan0 exit_width]
    set structures [list]
    foreach item $placed {
        dict set item dx [expr {[dict get $item dx] + $shift_x}]
        dict set item dy [expr {[dict get $item dy] + $shift_y}]
        lassign [dict get $item box] x1 y1 x2 y2
        dict set item box [list [expr {$x1 + $shift_x}] [expr {$y1 + $shift_y}] [expr {$x2 + $shift_x}] [expr {$y2 + $shift_y}]]
        lassign [dict get $item ring] lower upper
        dict set item exit_y [list [expr {[lindex $lower 1] + $shift_y}] [expr {[lindex $upper 1] + $shift_y}]]
        lappend structures $item
    }

    # Metal3 run of each routed net, from its lowest exit to its highest
    set runs [list]
    foreach net [dict get $body routes] {
        set x [expr {$shift_x + [lsearch -exact $order $net] * $pitch}]
        set low {}
        set high {}
        set inside 0
        foreach item $structures {
            if {[dict get $item cell] ni [dict get $users $net]} continue
            lassign [dict get $item exit_y] y1 y2
            set low [expr {$low eq "" ? $y1 : min($low, $y1)}]
            set high [expr {$high eq "" ? $y2 : max($high, $y2)}]
            set inside [expr {$inside + $y2 - $y1}]
        }
        lappend runs [dict create net $net x1 [expr {$x - $width / 2}] x2 [expr {$x + $width / 2}] \
            y1 $low y2 $high outside [expr {$high - $low - $inside}]]
    }

    # port labels at the top of the highest exit of each port net
    set labels [list]
    foreach net [dict get $body ports] {
        set x [expr {$shift_x + [lsearch -exact $order $net] * $pitch}]
        foreach item $structures {
            if {[dict get $item cell] ni [dict get $users $net]} continue
            set y2 [lindex [dict get $item exit_y] 1]
            lappend labels [dict create net $net x1 [expr {$x - $width / 2}] x2 [expr {$x + $width / 2}] \
                y1 [expr {$y2 - $width}] y2 $y2]
            break
        }
    }

    set x2 [expr {max(0, [tcl::mathfunc::max {*}[lmap item $structures {lindex [dict get $item box] 2}]])}]
    set y2 [tcl::mathfunc::max {*}[lmap item $structures {lindex [dict get $item box] 3}]]
    return [dict create name $name structures $structures runs $runs labels $labels box [list 0 0 $x2 $y2]]
}

# Draw a placement in Magic: structure instances, Metal3 runs and port
# labels in the top cell, each on its own Metal3 piece.
proc ::felqo::block::draw {placement} {
    set name [dict get $placement name]
    ::felqo::leaf::new_cell $name
    foreach item [dict get $placement structures] {
        ::felqo::leaf::place [dict get $item cell] [dict get $item cell] [dict get $item dx] [dict get $item dy]
    }
    foreach run [dict get $placement runs] {
        ::felqo::leaf::paint_nm metal3 [dict get $run x1] [dict get $run y1] [dict get $run x2] [dict get $run y2]
    }
    set index 0
    foreach label [dict get $placement labels] {
        set net [dict get $label net]
        ::felqo::leaf::paint_nm metal3 [dict get $label x1] [dict get $label y1] [dict get $label x2] [dict get $label y2]
        label $net c metal3
        port make [incr index]
    }
    select top cell
    return $name
}

# Routed lengths outside the structures, one line a net.
proc ::felqo::block::report {placement} {
    set lines [list "# [dict get $placement name]: Metal3 runs between structures, um"]
    foreach run [dict get $placement runs] {
        lappend lines [format "run_%s_um = %.2f" [dict get $run net] [expr {[dict get $run outside] / 1000.0}]]
    }
    lassign [dict get $placement box] x1 y1 x2 y2
    lappend lines [format "width_um = %.2f" [expr {($x2 - $x1) / 1000.0}]]
    lappend lines [format "height_um = %.2f" [expr {($y2 - $y1) / 1000.0}]]
    foreach item [dict get $placement structures] {
        lassign [dict get $item box] bx1 by1 bx2 by2
        lappend lines [format "area_%s_um2 = %.1f" [dict get $item cell] [expr {($bx2 - $bx1) * ($by2 - $by1) / 1e6}]]
    }
    return "[join $lines \n]\n"
}
