# ---------------------------------------------------------------------------
# structure.tcl
# Structure descriptions and their validator
# ---------------------------------------------------------------------------

namespace eval ::felqo {
    variable structures [dict create]

    # terminals and unit keys of each device the library knows
    variable devices {
        npn13G2      {terminals {c b e}   unit {nx}}
        sg13_hv_nmos {terminals {d g s b} unit {w l}}
        sg13_hv_pmos {terminals {d g s b} unit {w l}}
        rppd         {terminals {p n}     unit {w l}}
        cap_cmim     {terminals {t b}     unit {w l}}
    }

    variable keys {device unit nets members pattern groups dummies guard}

    # keys that a description may leave out
    variable optional {exits}
}

proc ::felqo::refuse {name key message} {
    return -code error -errorcode [list FELQO DESCRIPTION $name $key] \
        "structure $name: key $key: $message"
}

proc ::felqo::is_count {value} {
    return [expr {[string is integer -strict $value] && $value >= 0}]
}

proc ::felqo::is_size {value} {
    return [expr {[string is double -strict $value] && $value > 0}]
}

# Check a description and return it as a dictionary with the name added.
proc ::felqo::validate {name body} {
    variable devices
    variable keys
    variable optional

    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        refuse $name name "not a cell name"
    }
    if {[catch {dict size $body}]} {
        refuse $name body "not a list of key and value pairs"
    }
    foreach key [dict keys $body] {
        if {$key ni $keys && $key ni $optional} {
            refuse $name $key "unknown key (known: [join [concat $keys $optional] {, }])"
        }
    }
    foreach key $keys {
        if {![dict exists $body $key]} {
            refuse $name $key "missing"
        }
    }

    # device and unit
    set device [dict get $body device]
    if {![dict exists $devices $device]} {
        refuse $name device "unknown device '$device' (known: [join [dict keys $devices] {, }])"
    }
    set terminals [dict get $devices $device terminals]
    set unit [dict get $body unit]
    if {[catch {dict size $unit}]} {
        refuse $name unit "not a list of key and value pairs"
    }
    foreach key [dict get $devices $device unit] {
        if {![dict exists $unit $key]} {
            refuse $name unit "missing '$key' for $device"
        }
    }
    dict for {key value} $unit {
        if {$key ni [dict get $devices $device unit]} {
            refuse $name unit "'$key' is not a size of $device"
        }
        if {$key eq "nx"} {
            if {![string is integer -strict $value] || $value < 1} {
                refuse $name unit "nx must be a whole number of at least 1, not '$value'"
            }
        } elseif {![is_size $value]} {
            refuse $name unit "$key must be a positive size in um, not '$value'"
        }
    }

    # nets
    set nets [dict get $body nets]
    if {[llength $nets] == 0} {
        refuse $name nets "empty"
    }
    foreach net $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            refuse $name nets "'$net' is not a net name"
        }
    }
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        refuse $name nets "a net is listed twice"
    }

    # members
    set members [dict get $body members]
    if {[catch {dict size $members}] || [dict size $members] == 0} {
        refuse $name members "not a list of member names and terminal lists"
    }
    set used [list]
    dict for {member spec} $members {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $member] || $member eq "dummy"} {
            refuse $name members "'$member' is not a member name"
        }
        if {[catch {dict size $spec}]} {
            refuse $name members "$member: not a list of terminal and net pairs"
        }
        if {![dict exists $spec units] || ![is_count [dict get $spec units]] \
                || [dict get $spec units] < 1} {
            refuse $name members "$member: needs 'units' of at least 1"
        }
        dict for {terminal net} $spec {
            if {$terminal eq "units"} {
                continue
            }
            if {$terminal ni $terminals} {
                refuse $name members "$member: '$terminal' is no terminal of $device ([join $terminals {, }])"
            }
            if {$net ni $nets} {
                refuse $name members "$member: unknown net '$net' on $terminal"
            }
            lappend used $net
        }
        foreach terminal $terminals {
            if {![dict exists $spec $terminal]} {
                refuse $name members "$member: terminal $terminal has no net"
            }
        }
    }

    # pattern
    set pattern [dict get $body pattern]
    if {[llength $pattern] == 0} {
        refuse $name pattern "empty"
    }
    set width [llength [lindex $pattern 0]]
    set counts [dict create]
    foreach row $pattern {
        if {[llength $row] != $width} {
            refuse $name pattern "rows differ in length"
        }
        foreach entry $row {
            if {$entry eq "-"} {
                continue
            }
            if {![dict exists $members $entry]} {
                refuse $name pattern "unknown member '$entry'"
            }
            dict incr counts $entry
        }
    }
    dict for {member spec} $members {
        set placed [expr {[dict exists $counts $member] ? [dict get $counts $member] : 0}]
        if {$placed != [dict get $spec units]} {
            refuse $name pattern "member $member is placed $placed times but has [dict get $spec units] units"
        }
    }

    # groups
    set grouped [list]
    foreach group [dict get $body groups] {
        if {[llength $group] == 0} {
            refuse $name groups "empty group"
        }
        foreach member $group {
            if {![dict exists $members $member]} {
                refuse $name groups "unknown member '$member'"
            }
            if {$member in $grouped} {
                refuse $name groups "member $member is in two groups"
            }
            lappend grouped $member
        }
    }
    if {[llength [dict get $body groups]] == 1} {
        refuse $name groups "a single group has nothing to agree with"
    }

    # dummies
    set dummies [dict get $body dummies]
    if {[catch {dict size $dummies}]} {
        refuse $name dummies "not a list of key and value pairs"
    }
    foreach key {rows columns tie} {
        if {![dict exists $dummies $key]} {
            refuse $name dummies "missing '$key'"
        }
    }
    foreach key [dict keys $dummies] {
        if {$key ni {rows columns tie}} {
            refuse $name dummies "unknown entry '$key'"
        }
    }
    foreach key {rows columns} {
        if {![is_count [dict get $dummies $key]]} {
            refuse $name dummies "$key must be a count, not '[dict get $dummies $key]'"
        }
    }
    if {[dict get $dummies tie] ni $nets} {
        refuse $name dummies "unknown net '[dict get $dummies tie]'"
    }
    lappend used [dict get $dummies tie]

    # guard ring
    set guard [dict get $body guard]
    if {[catch {dict size $guard}] || ![dict exists $guard type]} {
        refuse $name guard "needs 'type'"
    }
    set type [dict get $guard type]
    if {$type ni {ptap ntap none}} {
        refuse $name guard "unknown type '$type' (ptap, ntap or none)"
    }
    if {$type ne "none"} {
        if {![dict exists $guard net]} {
            refuse $name guard "a $type ring needs 'net'"
        }
        if {[dict get $guard net] ni $nets} {
            refuse $name guard "unknown net '[dict get $guard net]'"
        }
        lappend used [dict get $guard net]
    }
    foreach net $nets {
        if {$net ni $used} {
            refuse $name nets "net $net is used by nothing"
        }
    }

    # exit order shared with other structures of a block
    if {[dict exists $body exits]} {
        set exits [dict get $body exits]
        # '-' is an empty slot, which spaces two exits apart
        foreach net $exits {
            if {$net ne "-" && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                refuse $name exits "'$net' is not a net name"
            }
        }
        set named [lsearch -all -inline -not -exact $exits -]
        if {[llength [lsort -unique $named]] != [llength $named]} {
            refuse $name exits "a net is listed twice"
        }
        foreach net $nets {
            if {$net ni $exits} {
                refuse $name exits "net $net has no exit slot"
            }
        }
    }

    # device rules of its leaf, where the leaf is drawn already
    set structure [dict merge [dict create name $name] $body]
    set leaf ::felqo::leaf::[dict get $::felqo::leaf::kinds $device]
    if {[namespace which -command ${leaf}::accept] ne ""} {
        ${leaf}::accept $structure
    }
    return $structure
}

# The command that a description file calls.
proc ::felqo::structure {name body} {
    variable structures
    if {[dict exists $structures $name]} {
        refuse $name name "described twice"
    }
    dict set structures $name [validate $name $body]
    return $name
}

# Read one description file and return the structure that it holds.
proc ::felqo::load_description {path} {
    variable structures
    set before [dict keys $structures]
    if {![file readable $path]} {
        return -code error -errorcode {FELQO FILE} "description $path: cannot be read"
    }
    set interp [interp create -safe]
    interp alias $interp structure {} ::felqo::structure
    set file [open $path r]
    set text [read $file]
    close $file
    set code [catch {interp eval $interp $text} message options]
    interp delete $interp
    if {$code} {
        if {[lindex [dict get $options -errorcode] 0] eq "FELQO"} {
            return -code error -errorcode [dict get $options -errorcode] $message
        }
        return -code error -errorcode {FELQO FILE} "description $path: $message"
    }
    set added [lmap name [dict keys $structures] {
        if {$name in $before} continue
        set name
    }]
    if {[llength $added] != 1} {
        return -code error -errorcode {FELQO FILE} \
            "description $path: holds [llength $added] structures, not one"
    }
    set name [lindex $added 0]
    if {[file rootname [file tail $path]] ne $name} {
        return -code error -errorcode {FELQO FILE} \
            "description $path: describes '$name', not '[file rootname [file tail $path]]'"
    }
    return [dict get $structures $name]
}
