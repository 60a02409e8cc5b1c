# ---------------------------------------------------------------------------
# units.tcl
# Unit devices read from a GDS, assigned to members
# ---------------------------------------------------------------------------

namespace eval ::felqo::check {
    variable home [file dirname [file normalize [info script]]]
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
    set lines [split [string trim $output] \n]
    set header [lindex $lines 0]
    if {![regexp {^units (\S+) (\S+) (\d+) dbu (\S+)$} $header -> cell kind count dbu]
            || $cell ne $name || $kind ne $device} {
        error "gds_units: unexpected first line '$header'"
    }
    if {$dbu != 0.001} {
        error "gds_units: database unit $dbu um, the checks work in 1 nm"
    }
    set units [list]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^unit (-?\d+(?:\.\d+)?) (-?\d+(?:\.\d+)?) c=(\S+) b=(\S+) e=(\S+)$} $line -> x y c b e]} {
            error "gds_units: unparsed line '$line'"
        }
        lappend units [dict create x $x y $y c $c b $b e $e]
    }
    if {[llength $units] != $count} {
        error "gds_units: announced $count units, printed [llength $units]"
    }
    return $units
}

# Give each unit its member, or 'dummy' where every terminal is on the tie
# net. A unit that fits no member, or members that cannot be told apart by
# their nets, is an error that names the place.
proc ::felqo::check::assign {structure units} {
    set name [dict get $structure name]
    set tie [dict get $structure dummies tie]
    set keys [dict create]
    dict for {member spec} [dict get $structure members] {
        set key [list [dict get $spec c] [dict get $spec b] [dict get $spec e]]
        if {$key eq [list $tie $tie $tie]} {
            error "$name: member $member has every terminal on the tie net $tie, like a dummy"
        }
        if {[dict exists $keys $key]} {
            error "$name: members [dict get $keys $key] and $member have the same nets and cannot be told apart"
        }
        dict set keys $key $member
    }
    set assigned [list]
    foreach unit $units {
        set key [list [dict get $unit c] [dict get $unit b] [dict get $unit e]]
        if {$key eq [list $tie $tie $tie]} {
            set member dummy
        } elseif {[dict exists $keys $key]} {
            set member [dict get $keys $key]
        } else {
            error "$name: unit at ([dict get $unit x], [dict get $unit y]) nm has c=[dict get $unit c] b=[dict get $unit b] e=[dict get $unit e], which is no member's and no dummy's"
        }
        lappend assigned [dict set unit member $member]
    }
    return $assigned
}
