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

# one defect a file
foreach {name key fragment} {
    unknown_device        device  "unknown device 'nokit_npn'"
    unknown_net           members "unknown net 'c9'"
    unknown_tie           dummies "unknown net 'gnd'"
    unknown_guard_net     guard   "unknown net 'gnd'"
    unknown_member        pattern "unknown member 'C'"
    pattern_count         pattern "member A is placed 1 times but has 2 units"
    pattern_ragged        pattern "rows differ"
    unknown_terminal      members "'q' is no terminal"
    missing_terminal      members "terminal e has no net"
    zero_units            members "units"
    unknown_group_member  groups  "unknown member 'C'"
    single_group          groups  "single group"
    unit_size             unit    "nx must be"
    unused_net            nets    "net spare is used by nothing"
    guard_type            guard   "unknown type 'nwell'"
    hbt_without_ring      guard   "needs a ptap ring"
    not_a_dict            body    "not a list of key and value pairs"
    tie_not_ring          dummies "ties its dummies to the ring net vss"
} {
    case "$name is refused" {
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
