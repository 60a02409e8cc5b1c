# ---------------------------------------------------------------------------
# test_node_caps.tcl
# Node capacitance sums on extracted and hand-made netlists
# ---------------------------------------------------------------------------

set scratch [file join $root build test_node_caps]
file delete -force $scratch
file mkdir $scratch
set node_fixtures [file join $root tests fixtures node_caps]
set node_cases [file join $root tests cases node_caps]

# Run the script; return its exit status, stdout and stderr apart.
proc ::test::node_caps {args} {
    variable root
    set errors [file join $root build test_node_caps stderr.txt]
    set status 0
    if {[catch {exec tclsh [file join $root benches node_caps.tcl] {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output [string trim [read_text $errors]]]
}

# {NODE fF ...} in the order printed
proc ::test::node_caps_read {args} {
    lassign [node_caps {*}$args] status output errors
    expect {$status == 0} "exit status $status: $errors"
    set caps [list]
    foreach line [split $output \n] {
        expect {[regexp {^cap_(\S+)_ff = (\S+)$} $line -> node value]} "unparsed line '$line'"
        lappend caps $node $value
    }
    return $caps
}

proc ::test::caps_near {caps wanted} {
    expect {[llength $caps] == [llength $wanted]} "printed $caps, wanted $wanted"
    foreach {node value} $caps {wanted_node target} $wanted {
        expect {$node eq $wanted_node} "printed $node where $wanted_node was wanted"
        expect {abs($value - $target) <= 1e-4 * max(abs($target), 1e-3)} "$node: $value fF, wanted $target fF"
    }
}

# exit 1, nothing on stdout, one message naming the problem
proc ::test::node_caps_fails {result fragment} {
    lassign $result status output errors
    expect {$status == 1} "exit status $status, not 1: $output $errors"
    expect {$output eq ""} "output on stdout: $output"
    expect {[string match "node_caps: *" $errors]} "no node_caps message: $errors"
    expect {[string first $fragment $errors] >= 0} "stderr lacks '$fragment': $errors"
}

# ---------------------------------------------------------------------------
# Netlists from signoff extract
# ---------------------------------------------------------------------------

# The capacitors on a piece of ob:
#   Cw0 Cw3 Cw6 Cw9     g pieces      1.35756e-15 each
#   Cw12 Cw13 Cw14 Cw16 oc pieces     1.2649e-15 each
#   Cw15                vss           1.10745e-15
#   Cw17                vss           3.6915e-16
case "node_caps sums every piece of ob in the rc netlist of mos_nmirror" {
    set hand [expr {4 * 1.35756 + 4 * 1.2649 + 1.10745 + 0.36915}]
    caps_near [node_caps_read [file join $node_fixtures mos_nmirror_rc.spice] mos_nmirror ob] [list ob $hand]
}

case "the rc and c netlists of mos_nmirror give the same port totals" {
    set ports {g ob oc vss}
    set rc [node_caps_read [file join $node_fixtures mos_nmirror_rc.spice] mos_nmirror {*}$ports]
    set c [node_caps_read [file join $node_fixtures mos_nmirror_c.spice] mos_nmirror {*}$ports]
    caps_near $rc $c
}

# ---------------------------------------------------------------------------
# Hand-made netlists
# ---------------------------------------------------------------------------

case "a capacitor between two pieces of out adds nothing" {
    set caps [node_caps_read [file join $node_cases pieces.sp] amp out in vss]
    caps_near $caps {out 7.5 in 9 vss 12.5}
}

case "only the named subckt is summed" {
    caps_near [node_caps_read [file join $node_cases pieces.sp] other out] {out 100}
}

case "suffixes, units, exponents, m and continuations are read" {
    caps_near [node_caps_read [file join $node_cases suffixes.sp] scaled a b] {a 1259.5 b 1259.5}
}

case "node and subckt names compare without case" {
    caps_near [node_caps_read [file join $node_cases case.sp] MIXED VOUT gnd] {VOUT 7 gnd 7}
}

case "node a takes its __ pieces, never ab, a_1 or a__b" {
    set caps [node_caps_read [file join $node_cases prefix.sp] near a ab a_1 a__b vss]
    caps_near $caps {a 7 ab 40 a_1 16 a__b 64 vss 127}
}

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

case "node_caps refuses a missing netlist" {
    node_caps_fails [node_caps [file join $scratch missing.spice] amp out] "cannot read"
}

case "node_caps refuses a subckt that is not in the netlist" {
    node_caps_fails [node_caps [file join $node_cases pieces.sp] amplifier out] "has no .subckt amplifier"
}

case "node_caps refuses a node on no element" {
    node_caps_fails [node_caps [file join $node_cases pieces.sp] amp outx] "on the node outx"
}

case "node_caps prints nothing when a later node is unknown" {
    node_caps_fails [node_caps [file join $node_cases pieces.sp] amp out outx] "on the node outx"
}

case "node_caps refuses a call without a node" {
    node_caps_fails [node_caps [file join $node_cases pieces.sp] amp] "no node given"
}

case "node_caps refuses a garbled capacitor value" {
    node_caps_fails [node_caps [file join $node_cases garbled.sp] bad a] "value '1.2.3p' of capacitor C1"
}

case "node_caps refuses a capacitor line with too few fields" {
    node_caps_fails [node_caps [file join $node_cases short.sp] bad a] "'C1 a b' has too few fields"
}

case "node_caps refuses a capacitor parameter other than m" {
    node_caps_fails [node_caps [file join $node_cases parameter.sp] bad a] "'tc1=0.001' on capacitor C1"
}

foreach value {1farad 1.5x {{cval}} 1e p 2..5f} {
    case "node_caps refuses the capacitor value '$value'" {
        set path [write_text [file join $scratch value.sp] ".subckt bad a b\nC1 a b $value\n.ends\n"]
        node_caps_fails [node_caps $path bad a] "cannot read the value"
    }
}

case "node_caps refuses a subckt without .ends" {
    set path [write_text [file join $scratch open.sp] ".subckt bad a b\nC1 a b 1f\n"]
    node_caps_fails [node_caps $path bad a] "bad in $path has no .ends"
}
