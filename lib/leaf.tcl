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
    set name guard_${tap}_${direction}$length
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return $name
    }
    new_cell $name
    set w [dict get $guard width]
    switch -- $direction {
        h { paint_nm $tap 0 0 $length $w }
        v { paint_nm $tap 0 0 $w $length }
        default { error "guard segment direction '$direction' is neither h nor v" }
    }
    return $name
}
