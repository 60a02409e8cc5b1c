# ---------------------------------------------------------------------------
# leaf.tcl
# Leaf registry, Magic drawing helpers, guard segments
# ---------------------------------------------------------------------------

namespace eval ::felqo::leaf {
    # leaf kind of each device
    variable kinds {
        npn13G2      hbt
        sg13_hv_nmos mos
        sg13_hv_pmos mos
        cap_cmim     mim
        rppd         rppd
    }

    # guard ring segments
    variable guard {
        width          800
        gap            600
        contact_inset  180
    }

    # plain diffusion under each tap contact type
    variable tap_diffusion {
        psc    psd
        nsc    nsd
        hvpsc  hvpsd
        hvnsc  hvnsd
    }

    # Metal3 exits
    variable exits {
        width  400
        pitch  800
        gap    600
        tail   300
    }
}

# Namespace of the leaf that draws a device. Every leaf answers the same
# questions: accept, cells, bands, role, nets, draw, line and ring.
proc ::felqo::leaf::of {structure} {
    variable kinds
    set device [dict get $structure device]
    if {![dict exists $kinds $device]
            || [namespace which -command ::felqo::leaf::[dict get $kinds $device]::draw] eq ""} {
        ::felqo::refuse [dict get $structure name] device "$device has no leaf cell yet"
    }
    return ::felqo::leaf::[dict get $kinds $device]
}

# Nets of one unit by terminal: a member's own, or the tie net on every
# terminal of a dummy. Leaves whose dummies differ answer for themselves.
proc ::felqo::leaf::unit_nets {structure member terminals} {
    set nets [dict create]
    foreach terminal $terminals {
        if {$member eq "dummy"} {
            dict set nets $terminal [dict get $structure dummies tie]
        } else {
            dict set nets $terminal [dict get $structure members $member $terminal]
        }
    }
    return $nets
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

proc ::felqo::leaf::place {cell instance x y {orientation ""}} {
    box_nm $x $y $x $y
    getcell $cell child 0 0 parent [um $x] [um $y] {*}$orientation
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
# Guard ring segments: straight pieces and a corner, tap under Metal1
# ---------------------------------------------------------------------------

proc ::felqo::leaf::draw_guard_corner {tap} {
    variable guard
    set name guard_${tap}_corner
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return $name
    }
    new_cell $name
    set w [dict get $guard width]
    paint_nm $tap 0 0 $w $w
    return $name
}

proc ::felqo::leaf::draw_guard_straight {tap direction length} {
    variable guard
    variable tap_diffusion
    set name guard_${tap}_${direction}$length
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return $name
    }
    new_cell $name
    set w [dict get $guard width]
    set inset [dict get $guard contact_inset]
    if {![dict exists $tap_diffusion $tap]} {
        error "no plain diffusion known for the tap contact '$tap'"
    }

    # Magic cuts each cell's contacts on the cell's own grid, so a cut at
    # the end of a straight segment could fall closer than Cnt.b to the
    # corner's last cut. The contacts therefore stop short of both ends,
    # while diffusion and Metal1 run on to the corners.
    set diffusion [dict get $tap_diffusion $tap]
    switch -- $direction {
        h {
            paint_nm $diffusion 0 0 $length $w
            paint_nm metal1 0 0 $length $w
            paint_nm $tap $inset 0 [expr {$length - $inset}] $w
        }
        v {
            paint_nm $diffusion 0 0 $w $length
            paint_nm metal1 0 0 $w $length
            paint_nm $tap 0 $inset $w [expr {$length - $inset}]
        }
        default { error "guard segment direction '$direction' is neither h nor v" }
    }
    return $name
}
