# ---------------------------------------------------------------------------
# test_structure.tcl
# Description validator: valid cases and each refusal
# ---------------------------------------------------------------------------

set cases [file join $root tests cases]

# committed structures
foreach path [lsort [glob [file join $root structures *.tcl]]] {
    case "structure [file rootname [file tail $path]] is valid" {
        set structure [load $path]
        expect {[dict get $structure name] eq [file rootname [file tail $path]]} "wrong name"
    }
}

case "valid case is accepted" {
    set structure [load [file join $cases valid_pair.tcl]]
    expect {[dict get $structure members A units] == 2} "units not kept"
}

# every key, left out in turn
set file [open [file join $cases valid_pair.tcl] r]
regexp {structure valid_pair \{(.*)\}} [read $file] -> valid_body
close $file
foreach key $::felqo::keys {
    case "missing key $key is refused" {
        refused {::felqo::validate valid_pair [dict remove $valid_body $key]} \
            [list FELQO DESCRIPTION valid_pair $key] [list "structure valid_pair" "key $key" missing]
    }
}

case "unknown key is refused" {
    refused {::felqo::validate valid_pair [dict merge $valid_body {colour red}]} \
        {FELQO DESCRIPTION valid_pair colour} {"structure valid_pair" "key colour"}
}

# one defect a case, made from the valid case
foreach {name key change fragment} {
    unknown_device        device  {dict set body device nokit_npn}                "unknown device 'nokit_npn'"
    unknown_tie           dummies {dict set body dummies tie gnd}                 "unknown net 'gnd'"
    unknown_guard_net     guard   {dict set body guard net gnd}                   "unknown net 'gnd'"
    unknown_member        pattern {dict set body pattern {{A B} {B C}}}           "unknown member 'C'"
    pattern_ragged        pattern {dict set body pattern {{A B B} {A}}}           "rows differ"
    unknown_terminal      members {dict set body members A q e}                   "'q' is no terminal"
    missing_terminal      members {dict unset body members A e}                   "terminal e has no net"
    zero_units            members {dict set body members A units 0}               "A: needs 'units' of at least 1"
    unknown_group_member  groups  {dict set body groups {{A} {C}}}                "unknown member 'C'"
    single_group          groups  {dict set body groups {{A B}}}                  "single group"
    unit_size             unit    {dict set body unit nx 0}                       "nx must be"
    unknown_unit_size     unit    {dict set body unit w 1.0}                      "'w' is not a size"
    unused_net            nets    {dict lappend body nets spare}                  "net spare is used by nothing"
    repeated_net          nets    {dict lappend body nets e}                      "listed twice"
    guard_type            guard   {dict set body guard type nwell}                "unknown type 'nwell'"
    hbt_without_ring      guard   {dict set body guard {type none}}               "needs a ptap ring"
    tie_not_ring          dummies {dict set body dummies tie e}                   "ties its dummies to the ring net vss"
    dummy_count           dummies {dict set body dummies rows -1}                 "rows must be a count"
} {
    case "$name is refused" {
        set body $valid_body
        eval $change
        refused {::felqo::validate $name $body} [list FELQO DESCRIPTION $name $key] \
            [list "structure $name" "key $key" $fragment]
    }
}

# defects read from files
foreach {name key fragment} {
    unknown_net           members "unknown net 'c9'"
    pattern_count         pattern "member A is placed 1 times but has 2 units"
    not_a_dict            body    "not a list of key and value pairs"
} {
    case "$name file is refused" {
        refused {load [file join $cases $name.tcl]} [list FELQO DESCRIPTION $name $key] \
            [list "structure $name" "key $key" $fragment]
    }
}

# files that cannot give one structure
foreach {name fragment} {
    garbled        "missing close-brace"
    two_structures "holds 0 structures"
    wrong_name     "describes 'other_name'"
    absent         "cannot be read"
} {
    case "$name file is refused" {
        refused {load [file join $cases $name.tcl]} {FELQO FILE} [list "$name.tcl" $fragment]
    }
}

case "a description cannot run commands" {
    set path [file join [pwd] build test_exec.tcl]
    file mkdir [file dirname $path]
    set file [open $path w]
    puts $file {exec touch build/test_exec_ran}
    close $file
    file delete build/test_exec_ran
    refused {load $path} {FELQO FILE} {"invalid command name"}
    expect {![file exists build/test_exec_ran]} "exec ran"
}

# leaf refusals, one defect a case, made from the committed structures
proc ::test::structure_body {name} {
    variable root
    set file [open [file join $root structures $name.tcl] r]
    regexp "structure $name \\{(.*)\\}" [read $file] -> body
    close $file
    return $body
}

foreach {structure case key change fragment} {
    mos_nmirror finger_small   unit    {dict set body unit w 0.58}                    "a finger must be at least"
    mos_nmirror finger_grid    unit    {dict set body unit w 4.01}                    "a finger must be at least"
    mos_nmirror gate_short     unit    {dict set body unit l 0.44}                    "gate length"
    mos_pmirror gate_short     unit    {dict set body unit l 0.39}                    "gate length"
    mos_nmirror ring_type      guard   {dict set body guard type ntap}                "needs a ptap ring"
    mos_pmirror ring_type      guard   {dict set body guard type ptap}                "needs a ntap ring"
    mos_nmirror other_source   members {dict set body members MB s g}                 "source g differs from vss"
    mos_nmirror other_body     members {dict set body members MC b g}                 "body g is not the ring net vss"
    mos_nmirror dummy_rows     dummies {dict set body dummies rows 1}                 "no dummy rows"
    mos_pmirror dummy_columns  dummies {dict set body dummies columns 2}              "one dummy finger a side"
    rppd_pair   bar_narrow     unit    {dict set body unit w 0.45}                    "at least 0.5 um"
    rppd_pair   bar_grid       unit    {dict set body unit l 4.005}                   "multiple of 0.01 um"
    rppd_pair   dummy_columns  dummies {dict set body dummies columns 0}              "one dummy bar at each end"
    rppd_pair   ring_type      guard   {dict set body guard type ntap}                "needs a ptap ring"
    mim_array   plate_grid     unit    {dict set body unit w 5.005}                   "multiple of 0.01 um"
    mim_array   dummies        dummies {dict set body dummies columns 1}              "takes no dummies"
    mim_array   ring_type      guard   {dict set body guard type ntap}                "needs a ptap ring"
} {
    case "$structure with $case is refused" {
        set body [structure_body $structure]
        eval $change
        refused {::felqo::validate $structure $body} [list FELQO DESCRIPTION $structure $key] \
            [list "structure $structure" "key $key" $fragment]
    }
}

# ---------------------------------------------------------------------------
# Exit order and inner dummy places
# ---------------------------------------------------------------------------

case "an exit order that holds every net, and more, is accepted" {
    set structure [::felqo::validate valid_pair [dict replace $valid_body exits [concat other [dict get $valid_body nets]]]]
    expect {[lindex [dict get $structure exits] 0] eq "other"} "exit order not kept"
}

case "an exit order without a net, with a net twice or with a bad name is refused" {
    set nets [dict get $valid_body nets]
    refused {::felqo::validate valid_pair [dict replace $valid_body exits [lrange $nets 1 end]]} \
        {FELQO DESCRIPTION valid_pair exits} [list "net [lindex $nets 0] has no exit slot"]
    refused {::felqo::validate valid_pair [dict replace $valid_body exits [concat $nets [lindex $nets 0]]]} \
        {FELQO DESCRIPTION valid_pair exits} {"a net is listed twice"}
    refused {::felqo::validate valid_pair [dict replace $valid_body exits [concat $nets 2x]]} \
        {FELQO DESCRIPTION valid_pair exits} {"'2x' is not a net name"}
}

case "an inner dummy place is no member and counts for none" {
    set structure [load [file join $root structures ccii_hbt.tcl]]
    set plan [::felqo::plan $structure]
    set dummies [llength [lsearch -all -exact [lmap unit [dict get $plan units] {dict get $unit member}] dummy]]
    expect {$dummies == 26} "$dummies dummies, expected 22 in the ring and 4 inside"
}

case "a MOS row refuses an inner dummy place" {
    set structure [load [file join $root structures ccii_nbias.tcl]]
    set body [dict remove $structure name]
    dict set body pattern {{MC MC MA MC MC MR1 MR2 MC MC MA MC MC -}}
    refused {::felqo::validate ccii_nbias $body} {FELQO DESCRIPTION ccii_nbias pattern} {"holds no inner dummy place"}
}

case "empty exit slots may repeat, named ones may not" {
    set nets [dict get $valid_body nets]
    set structure [::felqo::validate valid_pair [dict replace $valid_body exits [concat - [lindex $nets 0] - [lrange $nets 1 end] -]]]
    expect {[llength [dict get $structure exits]] == [llength $nets] + 3} "exit order not kept"
}
