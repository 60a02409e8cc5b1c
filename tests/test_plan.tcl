# ---------------------------------------------------------------------------
# test_plan.tcl
# Tile plans and LVS netlists of the structures
# ---------------------------------------------------------------------------

set cases [file join $root tests cases]

case "three top-band nets besides the tie fit a row" {
    set plan [::felqo::plan [load [file join $cases tracks_full.tcl]]]
    expect {[lsearch -exact [dict get $plan slot_nets 1 1] vss] == 3} "tie not in the outer slot"
}

case "four top-band nets besides the tie take a fifth slot, with the tie outermost" {
    set plan [::felqo::plan [load [file join $cases tracks_five.tcl]]]
    expect {[llength [dict get $plan slot_nets 1 1]] == 5} "top band has [llength [dict get $plan slot_nets 1 1]] slots"
    expect {[lsearch -exact [dict get $plan slot_nets 1 1] vss] == 4} "tie not in the outer slot"
    expect {[llength [dict get $plan slot_nets 1 -1]] == 4} "bottom band changed"
}

case "five top-band nets besides the tie are refused" {
    refused {::felqo::plan [load [file join $cases tracks_over.tcl]]} \
        {FELQO DESCRIPTION tracks_over pattern} {"structure tracks_over" "key pattern" "needs 5 top tracks"}
}

case "a device without a leaf cell is refused" {
    set structure [load [file join $cases valid_pair.tcl]]
    set kinds $::felqo::leaf::kinds
    dict set ::felqo::leaf::kinds npn13G2 nokit
    set code [catch {refused {::felqo::plan $structure} {FELQO DESCRIPTION valid_pair device} {"has no leaf cell"}} message]
    set ::felqo::leaf::kinds $kinds
    expect {$code == 0} $message
}

proc ::test::centroid {plan members} {
    set x 0.0
    set y 0.0
    set n 0
    foreach unit [dict get $plan units] {
        if {[dict get $unit member] in $members} {
            set x [expr {$x + [dict get $unit x]}]
            set y [expr {$y + [dict get $unit y]}]
            incr n
        }
    }
    return [list [expr {$x / $n}] [expr {$y / $n}]]
}

foreach path [lsort [glob [file join $root structures *.tcl]]] {
    set name [file rootname [file tail $path]]

    case "$name plan places every unit once on its column and row" {
        set structure [load $path]
        set plan [::felqo::plan $structure]
        set cells [[dict get $plan leaf]::cells $structure]
        lassign [dict get $plan pitch] px py
        set places [lsort -unique [lmap unit [dict get $plan units] {list [dict get $unit column] [dict get $unit row]}]]
        expect {[llength $places] == [dict get $plan rows] * [dict get $plan columns]} "units overlap"
        expect {[llength $places] == [llength [dict get $plan units]]} "a place holds two units"
        foreach unit [dict get $plan units] {
            lassign [dict get $cells [dict get $unit role] box] x1 y1
            expect {[dict get $unit x] + $x1 == [lindex [dict get $plan edges] [dict get $unit column]]} \
                "[dict get $unit instance] off its column edge"
            expect {[dict get $unit y] + $y1 == [dict get $unit row] * $py} "[dict get $unit instance] off its row"
        }
        set members [lmap unit [dict get $plan units] {dict get $unit member}]
        dict for {member spec} [dict get $structure members] {
            set placed [llength [lsearch -all -exact $members $member]]
            expect {$placed == [dict get $spec units]} "$member placed $placed times"
        }
    }

    case "$name plan puts every via on a track of its own net" {
        set plan [::felqo::plan [load $path]]
        foreach via [dict get $plan vias] {
            set found 0
            foreach track [dict get $plan tracks] {
                if {[dict get $track y] == [dict get $via y] && [dict get $track net] eq [dict get $via net]} {
                    set found 1
                }
            }
            expect {$found} "via of [dict get $via net] at [dict get $via x],[dict get $via y] is on no track of its net"
        }
    }

    case "$name plan gives each group the same centroid" {
        set structure [load $path]
        set plan [::felqo::plan $structure]
        set groups [dict get $structure groups]
        if {[llength $groups] > 0} {
            set first [centroid $plan [lindex $groups 0]]
            foreach group [lrange $groups 1 end] {
                expect {[centroid $plan $group] eq $first} "group $group centroid [centroid $plan $group], not $first"
            }
        }
    }

    case "$name netlist has one device line a unit and no m=" {
        set structure [load $path]
        set plan [::felqo::plan $structure]
        set lines [split [::felqo::netlist $plan $path] \n]
        set devices [lsearch -all -inline -regexp $lines {^X}]
        expect {[llength $devices] == [llength [dict get $plan units]]} "[llength $devices] device lines"
        expect {[lsearch -regexp $lines {(?i)\mm\s*=}] < 0} "m= found"
        expect {[lsearch -exact $lines ".subckt $name [join [dict get $structure nets] { }]"] >= 0} "port line"
        set terminals [dict get $::felqo::devices [dict get $structure device] terminals]
        dict for {member spec} [dict get $structure members] {
            set own [lsearch -all -inline -regexp $devices "^X${member}_\\d+ "]
            expect {[llength $own] == [dict get $spec units]} "$member has [llength $own] lines"
            foreach line $own {
                expect {[lrange $line 1 [llength $terminals]] eq [lmap terminal $terminals {dict get $spec $terminal}]} \
                    "$member nets in '$line'"
            }
        }

        # a dummy holds only the tie net and nets that every member shares on the same terminal
        set tie [dict get $structure dummies tie]
        foreach line [lsearch -all -inline -regexp $devices {^XD\d+ }] {
            foreach terminal $terminals net [lrange $line 1 [llength $terminals]] {
                set shared [lsort -unique [lmap {member spec} [dict get $structure members] {dict get $spec $terminal}]]
                expect {$net eq $tie || $shared eq [list $net]} "dummy $terminal on $net: $line"
            }
        }
    }
}

# shielded bands: a tie track after every signal track
case "a shielded band puts the tie between signal nets" {
    set structure {name shielded dummies {tie vss}}
    expect {[::felqo::assign_slots $structure row {a b vss a} top 4 leaf 1] eq {a vss b vss}} "a b order"
    expect {[::felqo::assign_slots $structure row {b a} top 4 leaf 1] eq {b vss a vss}} "b a order"
    expect {[::felqo::assign_slots $structure row {a} top 4 leaf 1] eq {a vss vss vss}} "one signal"
    expect {[::felqo::assign_slots $structure row {a b} top 4 leaf 0] eq {a b vss vss}} "unshielded"
}

case "a shielded band refuses one signal net more than half its slots" {
    refused {::felqo::assign_slots {name shielded dummies {tie vss}} row {a b c} top 4 leaf 1} \
        {FELQO DESCRIPTION shielded pattern} {"needs 3 top tracks besides the tie, leaf has 2"}
    refused {::felqo::assign_slots {name shielded dummies {tie vss}} row {a b} top 3 leaf 1} \
        {FELQO DESCRIPTION shielded pattern} {"needs 2 top tracks besides the tie, leaf has 1"}
}

case "mim_array runs no two member nets on neighbouring tracks" {
    set plan [::felqo::plan [load [file join $root structures mim_array.tcl]]]
    dict for {row bands} [dict get $plan slot_nets] {
        dict for {band nets} $bands {
            foreach first [lrange $nets 0 end-1] second [lrange $nets 1 end] {
                expect {$first eq "vss" || $second eq "vss"} "row $row band $band: $first beside $second"
            }
        }
    }
}

case "a MOS row with four drain nets takes a fifth top slot" {
    set plan [::felqo::plan [load [file join $root structures ccii_nbias.tcl]]]
    expect {[llength [dict get $plan slot_nets 0 1]] == 5} "top band has [llength [dict get $plan slot_nets 0 1]] slots"
    expect {[lindex [dict get $plan slot_nets 0 1] end] eq "vss"} "tie not outermost"
    set plan [::felqo::plan [load [file join $root structures mos_nmirror.tcl]]]
    expect {[llength [dict get $plan slot_nets 0 1]] == 4} "mos_nmirror grew"
}

case "an empty exit slot spaces the next exit one pitch further" {
    set structure [load [file join $root structures ccii_hbt.tcl]]
    set plan [::felqo::plan $structure]
    set step [expr {[dict get $plan exit_x b] - [dict get $plan exit_x x]}]
    expect {$step == 2 * [dict get $plan exit_pitch]} "x to b is $step nm"
}
