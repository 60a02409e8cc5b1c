# ---------------------------------------------------------------------------
# units.tcl
# Unit devices read from a GDS, assigned to members
# ---------------------------------------------------------------------------

namespace eval ::felqo::check {
    variable home [file dirname [file normalize [info script]]]

    # terminals that gds_units.py reads of each device, and the pairs of
    # them that the geometry cannot tell apart
    variable seen {
        npn13G2      {c b e}
        sg13_hv_nmos {d g s}
        sg13_hv_pmos {d g s}
        cap_cmim     {t b}
        rppd         {p n}
    }
    variable symmetric {
        sg13_hv_nmos {d s}
        sg13_hv_pmos {d s}
        rppd         {p n}
    }

    # devices found in the GDS for one unit of the description: a MOS unit
    # is two gate fingers
    variable per_unit {
        sg13_hv_nmos 2
        sg13_hv_pmos 2
    }
}

# Python with the klayout module, from PYTHON_EXE.
proc ::felqo::check::python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set; it must name a Python with the klayout module"
    }
    return $::env(PYTHON_EXE)
}

# Run one KLayout Python script of checks/ and return its exit status and
# what it printed. Status 2 or more, or a script that could not start, is
# an error: the script could not judge its input.
proc ::felqo::check::run_script {script args} {
    variable home
    set command [list [python] [file join $home $script]]
    foreach {name value} $args {
        lappend command $name=$value
    }
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[file rootname $script]: could not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
        if {$status >= 2} {
            error [string trim $output]
        }
    }
    return [list $status $output]
}

# Print a check's lines, write them to the report file on a pass, and
# return the exit status.
proc ::felqo::check::finish {lines failed report} {
    puts [join $lines \n]
    if {!$failed && $report ne ""} {
        set file [open $report w]
        puts $file [join $lines \n]
        close $file
    }
    return $failed
}

# Units of a structure's cell in a GDS, as dictionaries with x, y (nm) and
# the label field of each terminal, as gds_units.py printed them.
proc ::felqo::check::read_units {gds structure} {
    set name [dict get $structure name]
    set device [dict get $structure device]
    lassign [run_script gds_units.py gds $gds cell $name device $device] status output
    if {$status != 0} {
        error "gds_units: exited with $status: $output"
    }
    return [parse_units $name $device $output]
}

# Units from the text that gds_units.py prints; every line must parse.
proc ::felqo::check::parse_units {name device output} {
    variable seen
    if {![dict exists $seen $device]} {
        error "gds_units: no terminals known for device $device"
    }
    set lines [split [string trim $output] \n]
    set header [lindex $lines 0]
    if {![regexp {^units (\S+) (\S+) (\d+) dbu (\S+)$} $header -> cell kind count dbu]
            || $cell ne $name || $kind ne $device} {
        error "gds_units: unexpected first line '$header'"
    }
    if {$dbu != 0.001} {
        error "gds_units: database unit $dbu um, the checks work in 1 nm"
    }
    set pattern {^unit (-?\d+(?:\.\d+)?) (-?\d+(?:\.\d+)?)}
    foreach terminal [dict get $seen $device] {
        append pattern " $terminal=(\\S+)"
    }
    append pattern {$}
    set units [list]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -inline $pattern $line]
        if {[llength $fields] == 0} {
            error "gds_units: unparsed line '$line'"
        }
        set unit [dict create x [lindex $fields 1] y [lindex $fields 2]]
        foreach terminal [dict get $seen $device] value [lrange $fields 3 end] {
            dict set unit $terminal $value
        }
        lappend units $unit
    }
    if {[llength $units] != $count} {
        error "gds_units: announced $count units, printed [llength $units]"
    }
    return $units
}

# Nets of a unit or member as the recogniser reports them: the seen
# terminals in order, each symmetric pair sorted.
proc ::felqo::check::key {device nets} {
    variable seen
    variable symmetric
    set key [lmap terminal [dict get $seen $device] {dict get $nets $terminal}]
    if {[dict exists $symmetric $device]} {
        set positions [lmap terminal [dict get $symmetric $device] {lsearch -exact [dict get $seen $device] $terminal}]
        set sorted [lsort [lmap position $positions {lindex $key $position}]]
        foreach position $positions value $sorted {
            lset key $position $value
        }
    }
    return $key
}

proc ::felqo::check::describe {device unit} {
    variable seen
    return [join [lmap terminal [dict get $seen $device] {string cat $terminal = [dict get $unit $terminal]}] " "]
}

# Give each unit its member, or 'dummy' where its nets are those that the
# leaf gives a dummy. A unit that fits no member, or members that
# cannot be told apart by their nets, is an error that names the place.
proc ::felqo::check::assign {structure units} {
    set name [dict get $structure name]
    set device [dict get $structure device]
    set keys [dict create]
    set dummies [list]
    set leaf [::felqo::leaf::of $structure]
    set columns [expr {[llength [lindex [dict get $structure pattern] 0]] + 2 * [dict get $structure dummies columns]}]
    for {set column 0} {$column < $columns} {incr column} {
        set role [${leaf}::role $structure dummy $column $columns]
        lappend dummies [key $device [${leaf}::nets $structure $role dummy]]
    }
    dict for {member spec} [dict get $structure members] {
        set member_key [key $device $spec]
        if {$member_key in $dummies} {
            error "$name: member $member has the nets of a dummy ([describe $device $spec])"
        }
        if {[dict exists $keys $member_key]} {
            error "$name: members [dict get $keys $member_key] and $member have the same nets and cannot be told apart"
        }
        dict set keys $member_key $member
    }
    set assigned [list]
    foreach unit $units {
        set unit_key [key $device $unit]
        if {$unit_key in $dummies} {
            set member dummy
        } elseif {[dict exists $keys $unit_key]} {
            set member [dict get $keys $unit_key]
        } else {
            error "$name: unit at ([dict get $unit x], [dict get $unit y]) nm has [describe $device $unit], which is no member's and no dummy's"
        }
        lappend assigned [dict set unit member $member]
    }
    return $assigned
}

# Devices in the GDS for one unit of the description.
proc ::felqo::check::devices_per_unit {device} {
    variable per_unit
    return [expr {[dict exists $per_unit $device] ? [dict get $per_unit $device] : 1}]
}
