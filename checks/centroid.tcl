# ---------------------------------------------------------------------------
# centroid.tcl
# Group centroids of a structure, read from its GDS
# ---------------------------------------------------------------------------
#
# tclsh checks/centroid.tcl [-report FILE] GDS DESCRIPTION ...

source [file join [file dirname [file dirname [file normalize [info script]]]] lib felqo.tcl]
source [file join [file dirname [file normalize [info script]]] units.tcl]

namespace eval ::felqo::check {
    # one grid step: a distance of this much or more fails
    variable centroid_limit_nm 5.0
}

proc ::felqo::check::format_point {x y} {
    return [format "(%.1f, %.1f) nm" $x $y]
}

# Judge one structure's units. Returns a dictionary with pass (0 or 1),
# worst (the greatest distance between two group centroids, in nm, or
# empty) and lines (the report).
proc ::felqo::check::centroid {structure units} {
    variable centroid_limit_nm
    set name [dict get $structure name]
    set lines [list]
    set pass 1

    if {[llength $units] == 0} {
        return [dict create pass 0 worst {} lines [list "$name: FAIL, no [dict get $structure device] unit found"]]
    }
    set units [assign $structure $units]

    # units found against each member's count
    set found [dict create]
    foreach unit $units {
        dict lappend found [dict get $unit member] [list [dict get $unit x] [dict get $unit y]]
    }
    set problems [list]
    set per_unit [devices_per_unit [dict get $structure device]]
    dict for {member spec} [dict get $structure members] {
        set count [expr {[dict exists $found $member] ? [llength [dict get $found $member]] : 0}]
        if {$count != [dict get $spec units] * $per_unit} {
            if {$per_unit == 1} {
                lappend problems "member $member has $count units in the layout, [dict get $spec units] in the description"
            } else {
                lappend problems "member $member has $count devices in the layout, [dict get $spec units] units of $per_unit in the description"
            }
        }
    }
    if {[llength $problems] > 0} {
        return [dict create pass 0 worst {} lines [concat [list "$name: FAIL, unit counts differ"] \
            [lmap problem $problems {string cat "  " $problem}]]]
    }

    # group centroids
    set centroids [list]
    foreach group [dict get $structure groups] {
        set sum_x 0.0
        set sum_y 0.0
        set count 0
        foreach member $group {
            foreach place [dict get $found $member] {
                set sum_x [expr {$sum_x + [lindex $place 0]}]
                set sum_y [expr {$sum_y + [lindex $place 1]}]
                incr count
            }
        }
        lappend centroids [list [join $group ,] [expr {$sum_x / $count}] [expr {$sum_y / $count}] $count]
    }
    set members [expr {[llength $units] - ([dict exists $found dummy] ? [llength [dict get $found dummy]] : 0)}]
    set dummies [expr {[llength $units] - $members}]
    if {[llength $centroids] == 0} {
        return [dict create pass 1 worst {} lines \
            [list "$name: PASS, no groups to compare; $members member units and $dummies dummies found"]]
    }

    # worst pair
    set worst -1.0
    set pair {}
    for {set i 0} {$i < [llength $centroids]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $centroids]} {incr j} {
            lassign [lindex $centroids $i] name_i x_i y_i
            lassign [lindex $centroids $j] name_j x_j y_j
            set distance [expr {hypot($x_i - $x_j, $y_i - $y_j)}]
            if {$distance > $worst} {
                set worst $distance
                set pair [list $name_i $name_j]
            }
        }
    }
    set worst [expr {round($worst * 1000.0) / 1000.0}]
    if {$worst >= $centroid_limit_nm} {
        lappend lines [format "%s: FAIL, groups %s and %s lie %.1f nm apart (limit: under %.0f nm)" \
            $name {*}$pair $worst $centroid_limit_nm]
        set pass 0
    } else {
        lappend lines [format "%s: PASS, %d groups agree within %.1f nm (limit: under %.0f nm); %d member units, %d dummies" \
            $name [llength $centroids] $worst $centroid_limit_nm $members $dummies]
    }
    foreach centroid $centroids {
        lassign $centroid group x y count
        lappend lines [format "  group %-12s centroid %s of %d units" $group [format_point $x $y] $count]
    }
    return [dict create pass $pass worst $worst lines $lines]
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc ::felqo::check::centroid_main {arguments} {
    set report {}
    if {[lindex $arguments 0] eq "-report"} {
        set report [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh checks/centroid.tcl \[-report FILE\] GDS DESCRIPTION ..."
        return 2
    }
    set gds [lindex $arguments 0]
    set failed 0
    set lines [list]
    foreach path [lrange $arguments 1 end] {
        if {[catch {
            set structure [::felqo::load_description $path]
            set result [centroid $structure [read_units $gds $structure]]
        } message]} {
            puts stderr "centroid: $message"
            return 2
        }
        foreach line [dict get $result lines] {
            lappend lines "centroid: $line"
        }
        if {![dict get $result pass]} {
            set failed 1
        }
    }
    return [finish $lines $failed $report]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::felqo::check::centroid_main $::argv]
}
