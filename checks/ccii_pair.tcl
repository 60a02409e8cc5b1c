# ---------------------------------------------------------------------------
# ccii_pair.tcl
# The two conveyor schematics differ only in the Z source
# ---------------------------------------------------------------------------
#
# tclsh checks/ccii_pair.tcl [-report FILE] PLAIN LONG_Z

source [file join [file dirname [file normalize [info script]]] units.tcl]

namespace eval ::felqo::check {
    # nets of each device that a conveyor schematic may hold
    variable schematic_devices {
        npn13G2      {c b e s}
        sg13_hv_nmos {d g s b}
        sg13_hv_pmos {d g s b}
        rppd         {p n b}
        cap_cmim     {t b}
    }

    # relative step in the Z source's W/L that fails
    variable aspect_tolerance 1e-6
}

# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

# One subcircuit of a hand-written SPICE file: a dictionary with name,
# ports and devices (device name -> model, nets, parameters). Every line
# inside the subcircuit must be a known device; anything else is an error.
proc ::felqo::check::read_subckt {path} {
    variable schematic_devices
    if {[catch {open $path r} file]} {
        error "cannot read $path"
    }
    set text [read $file]
    close $file

    # continuation lines joined
    set lines [list]
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    set name {}
    set ended 0
    set devices [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [split [regsub -all {\s+} $line " "] " "]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "$path:$number: a second .subckt"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            if {$name eq "" || [llength $ports] == 0} {
                error "$path:$number: .subckt without a name or ports"
            }
            continue
        }
        if {$keyword eq ".ends"} {
            if {$name eq "" || $ended} {
                error "$path:$number: .ends outside a subcircuit"
            }
            set ended 1
            continue
        }
        if {$name eq "" || $ended} {
            error "$path:$number: line outside the subcircuit: $line"
        }
        if {![regexp {^[Xx]\w+$} [lindex $words 0]]} {
            error "$path:$number: not a device line: $line"
        }

        # device: nets, then the model, then key=value parameters
        set device [lindex $words 0]
        set model {}
        foreach candidate [dict keys $schematic_devices] {
            set at [lsearch -exact $words $candidate]
            if {$at > 0} {
                set model $candidate
                break
            }
        }
        if {$model eq ""} {
            error "$path:$number: $device has no known model"
        }
        set terminals [dict get $schematic_devices $model]
        set nets [lrange $words 1 [expr {$at - 1}]]
        if {[llength $nets] != [llength $terminals]} {
            error "$path:$number: $device has [llength $nets] nets, $model takes [llength $terminals]"
        }
        set parameters [dict create]
        foreach word [lrange $words [expr {$at + 1}] end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "$path:$number: $device: '$word' is not key=value"
            }
            dict set parameters [string tolower $key] $value
        }
        if {[dict exists $devices $device]} {
            error "$path:$number: $device appears twice"
        }
        dict set devices $device [dict create model $model nets $nets parameters $parameters]
    }
    if {$name eq ""} {
        error "$path: no .subckt"
    }
    if {!$ended} {
        error "$path: .subckt $name has no .ends"
    }
    if {[dict size $devices] == 0} {
        error "$path: .subckt $name holds no device"
    }
    return [dict create name $name ports $ports devices $devices]
}

# ---------------------------------------------------------------------------
# Z source
# ---------------------------------------------------------------------------

# Size in metres of parameter KEY of a device, from a SPICE number such as
# 16u or 0.9u.
proc ::felqo::check::metres {device entry key} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![dict exists $entry parameters $key]} {
        error "$device has no $key"
    }
    set value [dict get $entry parameters $key]
    if {[regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} [string tolower $value] -> number suffix]
            && [string is double -strict $number]} {
        return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scale $suffix])}]
    }
    error "$device: $key '$value' is not a size"
}

# The PMOS strings that lead from net z to a port, each inner net joining
# exactly two units of one string. Returns {devices aspect}, where aspect is
# the W/L of the source: strings add, and a string counts as one device of
# its summed length.
proc ::felqo::check::z_source {subckt} {
    set name [dict get $subckt name]
    set ports [dict get $subckt ports]
    set devices [dict get $subckt devices]
    if {"z" ni $ports} {
        error "$name has no port z"
    }

    set members [list]
    set aspect 0.0
    set supplies [list]
    set gates [list]
    dict for {head entry} $devices {
        lassign [dict get $entry nets] drain gate source
        if {[dict get $entry model] ne "sg13_hv_pmos" || "z" ni [list $drain $source]} {
            continue
        }

        # one string, from z to a port
        set width [metres $head $entry w]
        set length 0.0
        set net z
        set current $head
        while {1} {
            if {$current in $members} {
                error "$name: the Z source reaches $current twice"
            }
            set entry [dict get $devices $current]
            lassign [dict get $entry nets] drain gate source
            if {[metres $current $entry w] != $width} {
                error "$name: $current is not as wide as the rest of its string"
            }
            set length [expr {$length + [metres $current $entry l]}]
            lappend members $current
            lappend gates $gate
            set net [expr {$drain eq $net ? $source : $drain}]
            if {$net in $ports} {
                break
            }
            set touching [list]
            dict for {other other_entry} $devices {
                if {$other ne $current && $net in [dict get $other_entry nets]} {
                    lappend touching $other
                }
            }
            if {[llength $touching] != 1} {
                error "$name: net $net of the Z source reaches [join [lsort $touching] {, }] besides $current"
            }
            set current [lindex $touching 0]
            lassign [dict get $devices $current nets] drain gate source
            if {[dict get $devices $current model] ne "sg13_hv_pmos" || $net ni [list $drain $source]} {
                error "$name: net $net of the Z source reaches $current, which is no PMOS channel"
            }
        }
        lappend supplies $net
        set aspect [expr {$aspect + $width / $length}]
    }
    if {[llength $members] == 0} {
        error "$name: no PMOS device on z"
    }

    # one supply and one gate for all strings
    if {[llength [lsort -unique $supplies]] != 1 || [llength [lsort -unique $gates]] != 1} {
        error "$name: the Z source strings share no single supply and gate"
    }
    return [list [lsort $members] $aspect]
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

proc ::felqo::check::describe {entry} {
    return "[dict get $entry model] [dict get $entry nets] [lsort -stride 2 [dict get $entry parameters]]"
}

# Compare two conveyor subcircuits. Returns a dictionary with pass and
# lines, one line for each device that is missing or differs.
proc ::felqo::check::ccii_pair {plain long} {
    variable aspect_tolerance
    set plain_name [dict get $plain name]
    set long_name [dict get $long name]
    set lines [list]
    set pass 1

    if {[dict get $plain ports] ne [dict get $long ports]} {
        lappend lines "FAIL, ports differ: $plain_name ([dict get $plain ports]), $long_name ([dict get $long ports])"
        set pass 0
    }
    lassign [z_source $plain] plain_z plain_aspect
    lassign [z_source $long] long_z long_aspect

    # every device outside the Z source on the same nets
    set plain_rest [dict remove [dict get $plain devices] {*}$plain_z]
    set long_rest [dict remove [dict get $long devices] {*}$long_z]
    foreach device [lsort [dict keys $plain_rest]] {
        if {![dict exists $long_rest $device]} {
            lappend lines "FAIL, $device only in $plain_name: [describe [dict get $plain_rest $device]]"
            set pass 0
        } elseif {[describe [dict get $plain_rest $device]] ne [describe [dict get $long_rest $device]]} {
            lappend lines "FAIL, $device differs: $plain_name [describe [dict get $plain_rest $device]], $long_name [describe [dict get $long_rest $device]]"
            set pass 0
        }
    }
    foreach device [lsort [dict keys $long_rest]] {
        if {![dict exists $plain_rest $device]} {
            lappend lines "FAIL, $device only in $long_name: [describe [dict get $long_rest $device]]"
            set pass 0
        }
    }

    # Z sources of one W/L, so one current
    if {abs($long_aspect / $plain_aspect - 1.0) > $aspect_tolerance} {
        lappend lines [format "FAIL, Z source W/L differs: %s %.4g, %s %.4g" $plain_name $plain_aspect $long_name $long_aspect]
        set pass 0
    }
    if {$pass} {
        lappend lines [format "PASS, %d devices alike outside the Z source; Z source %s %d devices, %s %d devices, W/L %.4g" \
            [dict size $plain_rest] $plain_name [llength $plain_z] $long_name [llength $long_z] $plain_aspect]
    }
    return [dict create pass $pass lines $lines]
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc ::felqo::check::ccii_pair_main {arguments} {
    set report {}
    if {[lindex $arguments 0] eq "-report"} {
        set report [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh checks/ccii_pair.tcl \[-report FILE\] PLAIN LONG_Z"
        return 2
    }
    if {[catch {
        set result [ccii_pair [read_subckt [lindex $arguments 0]] [read_subckt [lindex $arguments 1]]]
    } message]} {
        puts stderr "ccii_pair: $message"
        return 2
    }
    set lines [lmap line [dict get $result lines] {string cat "ccii_pair: " $line}]
    return [finish $lines [expr {![dict get $result pass]}] $report]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::felqo::check::ccii_pair_main $::argv]
}
