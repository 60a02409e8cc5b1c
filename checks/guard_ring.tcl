# ---------------------------------------------------------------------------
# guard_ring.tcl
# Own closed guard ring of each structure in a GDS
# ---------------------------------------------------------------------------
#
# tclsh checks/guard_ring.tcl [-report FILE] [-top CELL] GDS DESCRIPTION ...

source [file join [file dirname [file dirname [file normalize [info script]]]] lib felqo.tcl]
source [file join [file dirname [file normalize [info script]]] units.tcl]

# Lines of gds_rings.py, checked for shape: one verdict line a placement,
# each failure followed by its indented reasons.
proc ::felqo::check::parse_rings {output names} {
    set verdicts [dict create]
    set lines [list]
    foreach line [split [string trim $output] \n] {
        if {[regexp {^ring (\S+) (\d+) (PASS|FAIL)(.*)$} $line -> name index verdict rest]} {
            if {$name ni $names} {
                error "gds_rings: reported on '$name', which was not asked for"
            }
            dict set verdicts "$name $index" $verdict
            lappend lines "$name $index: $verdict[string trimright $rest]"
        } elseif {[regexp {^  \S} $line] && [llength $lines] > 0} {
            lappend lines $line
        } else {
            error "gds_rings: unparsed line '$line'"
        }
    }
    foreach name $names {
        if {[llength [dict keys $verdicts "$name *"]] == 0} {
            error "gds_rings: no verdict for $name"
        }
    }
    return [list $verdicts $lines]
}

proc ::felqo::check::guard_ring_main {arguments} {
    set report {}
    set top {}
    while {[string index [lindex $arguments 0] 0] eq "-"} {
        switch -- [lindex $arguments 0] {
            -report { set report [lindex $arguments 1] }
            -top    { set top [lindex $arguments 1] }
            default {
                puts stderr "guard_ring: unknown option [lindex $arguments 0]"
                return 2
            }
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh checks/guard_ring.tcl \[-report FILE\] \[-top CELL\] GDS DESCRIPTION ..."
        return 2
    }
    set gds [lindex $arguments 0]

    set rings [list]
    set names [list]
    set lines [list]
    foreach path [lrange $arguments 1 end] {
        if {[catch {::felqo::load_description $path} structure]} {
            puts stderr "guard_ring: $structure"
            return 2
        }
        set name [dict get $structure name]
        set guard [dict get $structure guard]
        if {[dict get $guard type] eq "none"} {
            lappend lines "guard_ring: $name: no ring is described (guard none), so none is checked"
            continue
        }
        lappend rings "$name:[dict get $guard type]:[dict get $guard net]"
        lappend names $name
    }

    set failed 0
    if {[llength $rings] > 0} {
        set options [list gds $gds rings [join $rings " "]]
        if {$top ne ""} {
            lappend options top $top
        }
        if {[catch {
            lassign [run_script gds_rings.py {*}$options] status output
            lassign [parse_rings $output $names] verdicts found
        } message]} {
            puts stderr "guard_ring: $message"
            return 2
        }
        set failures [llength [lsearch -all -exact [dict values $verdicts] FAIL]]
        if {($status == 0) != ($failures == 0)} {
            puts stderr "guard_ring: gds_rings exited with $status but reported $failures failures"
            return 2
        }
        set failed [expr {$failures > 0}]
        foreach line $found {
            lappend lines "guard_ring: $line"
        }
    }
    return [finish $lines $failed $report]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::felqo::check::guard_ring_main $::argv]
}
