# ---------------------------------------------------------------------------
# test_ccii_pair.tcl
# Conveyor pair check on the cells and on planted copies
# ---------------------------------------------------------------------------

set scratch [file join $root build test_ccii_pair]
file delete -force $scratch
file mkdir $scratch
set plain_cell [file join $root cells ccii.spice]
set long_cell [file join $root cells ccii_lz.spice]
set path_cell [file join $root cells ccii_p.spice]
set path_long_cell [file join $root cells ccii_p_lz.spice]

proc ::test::pair {plain long} {
    return [run_check ccii_pair.tcl $plain $long]
}

proc ::test::pair_fails {result fragments} {
    expect_status $result 1 $fragments
    expect {[string first PASS [lindex $result 1]] < 0} "a failure reads as a pass: [lindex $result 1]"
}

# Copy of cells/ with one planted patch of tests/faults applied.
proc ::test::planted_cells {name} {
    variable root
    set copy [file join $root build test_ccii_pair $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root cells] $copy
    exec patch -s -p1 -d $copy < [file join $root tests faults $name.patch]
    return [file join $copy cells]
}

# Edited copy of a cell: each pair of arguments is a regsub on its lines.
proc ::test::edited_cell {source name args} {
    variable root
    set text [read_text $source]
    foreach {pattern replacement} $args {
        if {[regsub -all -line $pattern $text $replacement text] == 0} {
            error "pattern '$pattern' matched nothing in $source"
        }
    }
    return [write_text [file join $root build test_ccii_pair $name.spice] $text]
}

# ---------------------------------------------------------------------------
# The cells as built
# ---------------------------------------------------------------------------

case "ccii and ccii_lz hold the same devices outside the Z source" {
    lassign [pair $plain_cell $long_cell] status output
    expect {$status == 0} "exit status $status: $output"
    expect {[string first "PASS, 32 devices alike" $output] >= 0} "output: $output"
    expect {[string first "ccii 2 devices, ccii_lz 8 devices" $output] >= 0} "output: $output"
}

case "the pair check passes with the cells in either order" {
    lassign [pair $long_cell $plain_cell] status output
    expect {$status == 0} "exit status $status: $output"
}

case "ccii_p and ccii_p_lz hold the same devices outside the Z source" {
    expect_status [pair $path_cell $path_long_cell] 0 \
        {"PASS, 41 devices alike" "ccii_p 2 devices, ccii_p_lz 8 devices"}
}

case "the path pair passes with the cells in either order" {
    expect_status [pair $path_long_cell $path_cell] 0 \
        {"PASS, 41 devices alike" "ccii_p_lz 8 devices, ccii_p 2 devices"}
}

# ---------------------------------------------------------------------------
# Planted changes of the review's fault draw
# ---------------------------------------------------------------------------

case "a D3 unit dropped from ccii_lz fails the pair check" {
    set cells [planted_cells lz_drop_d3_unit]
    pair_fails [pair [file join $cells ccii.spice] [file join $cells ccii_lz.spice]] \
        {"XD3_4 only in ccii:"}
}

case "a Q5 unit dropped from ccii_lz fails the pair check" {
    set cells [planted_cells lz_drop_q5_unit]
    pair_fails [pair [file join $cells ccii.spice] [file join $cells ccii_lz.spice]] \
        {"XQ5_2 only in ccii:"}
}

case "a unit dropped from ccii, not ccii_lz, fails with the names reversed" {
    set plain [edited_cell $plain_cell plain_drop_d3 {^XD3_4 .*\n} {}]
    pair_fails [pair $plain $long_cell] {"XD3_4 only in ccii_lz:"}
}

case "a device moved to another net fails the pair check" {
    set long [edited_cell $long_cell long_q5_net {^(XQ5_1\s+)z(\s+)x} {\1x\2x}]
    pair_fails [pair $plain_cell $long] {"XQ5_1 differs:"}
}

case "a changed unit size fails the pair check" {
    set long [edited_cell $long_cell long_mb_size {^(XMB\s+.*)w=16u} {\1w=15u}]
    pair_fails [pair $plain_cell $long] {"XMB differs:"}
}

case "a string dropped from the long Z source fails on its W/L" {
    set long [edited_cell $long_cell long_drop_string {^XMZ[TB]_4 .*\n} {}]
    pair_fails [pair $plain_cell $long] {"Z source W/L differs: ccii 35.56, ccii_lz 26.67"}
}

case "a Z-source length just past the W/L tolerance fails" {
    set long [edited_cell $long_cell long_zb_longer {^(XMZB_1\s+.*)l=0\.9u} {\1l=0.9001u}]
    pair_fails [pair $plain_cell $long] {"Z source W/L differs"}
}

case "a Z-source length inside the W/L tolerance passes" {
    set long [edited_cell $long_cell long_zb_within {^(XMZB_1\s+.*)l=0\.9u} {\1l=0.9000001u}]
    lassign [pair $plain_cell $long] status output
    expect {$status == 0} "exit status $status: $output"
}

case "a unit dropped from the short Z source fails on its W/L" {
    set plain [edited_cell $plain_cell plain_drop_mz {^XMZ_2 .*\n} {}]
    pair_fails [pair $plain $long_cell] {"Z source W/L differs: ccii 17.78, ccii_lz 35.56"}
}

# ---------------------------------------------------------------------------
# Gate filters of the path conveyor
# ---------------------------------------------------------------------------

case "a filter capacitor moved to another net fails the path pair" {
    set long [edited_cell $path_long_cell path_cf_x_net {^(XCF_X\s+)gx} {\1gb}]
    pair_fails [pair $path_cell $long] {"XCF_X differs:"}
}

case "a filter capacitor dropped from ccii_p_lz fails the path pair" {
    set long [edited_cell $path_long_cell path_drop_cf_x {^XCF_X .*\n} {}]
    pair_fails [pair $path_cell $long] {"XCF_X only in ccii_p:"}
}

case "a changed filter resistor length fails the path pair" {
    set long [edited_cell $path_long_cell path_rf_b_length {^(XRF_B\s+.*)l=38u} {\1l=40u}]
    pair_fails [pair $path_cell $long] {"XRF_B differs:" "l 40u"}
}

# ---------------------------------------------------------------------------
# Inputs the check refuses
# ---------------------------------------------------------------------------

case "the pair check refuses a missing schematic" {
    script_refused [pair [file join $scratch none.spice] $long_cell] "cannot read"
}

case "the pair check refuses a garbled device line" {
    set long [edited_cell $long_cell garbled_nets {^(XQ5_1\s+)z\s+} {\1}]
    script_refused [pair $plain_cell $long] "XQ5_1 has 3 nets, npn13G2 takes 4"
}

case "the pair check refuses a device of no known model" {
    set long [edited_cell $long_cell garbled_model {npn13G2 Nx=1$} {npn13X Nx=1}]
    script_refused [pair $plain_cell $long] "has no known model"
}

case "the pair check refuses a Z-source unit without a length" {
    set long [edited_cell $long_cell garbled_length {^(XMZT_2\s+.*) l=0\.9u} {\1}]
    script_refused [pair $plain_cell $long] "XMZT_2 has no l"
}

case "the pair check refuses a Z-source unit of a garbled width" {
    set long [edited_cell $long_cell garbled_width {^(XMZB_3\s+.*)w=16u} {\1w=16q}]
    script_refused [pair $plain_cell $long] "XMZB_3: w '16q' is not a size"
}

case "the pair check refuses a file with no subcircuit" {
    set text [garbled_file [file join $scratch no_subckt.spice] "* nothing here"]
    script_refused [pair $plain_cell $text] "no .subckt"
}

case "the pair check refuses a Z-source net that reaches another device" {
    set long [edited_cell $long_cell long_zs_shared {^(XMA_2\s+)a } {\1zs1 }]
    script_refused [pair $plain_cell $long] "net zs1 of the Z source reaches XMA_2, XMZT_1 besides XMZB_1"
}

case "the pair check refuses an rppd line of two nets" {
    set long [edited_cell $path_long_cell garbled_rppd_nets {^(XRF_A\s+ibias\s+ga)\s+vss} {\1}]
    script_refused [pair $path_cell $long] "XRF_A has 2 nets, rppd takes 3"
}

case "the pair check refuses a cap_cmim line of three nets" {
    set long [edited_cell $path_long_cell garbled_cmim_nets {^(XCF_A\s+ga\s+vss)} {\1 vss}]
    script_refused [pair $path_cell $long] "XCF_A has 3 nets, cap_cmim takes 2"
}

case "the pair check refuses a filter capacitor on a Z-source net" {
    set long [edited_cell $path_long_cell path_cf_z_inner {^(XCF_Z\s+)gz} {\1zs1}]
    script_refused [pair $path_cell $long] "net zs1 of the Z source reaches XCF_Z, XMZT_1 besides XMZB_1"
}
