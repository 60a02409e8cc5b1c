# ---------------------------------------------------------------------------
# test_ccii.tcl
# Conveyor benches, their search and their post script
# ---------------------------------------------------------------------------

source [file join $root lib ccii_model.tcl]

set scratch [file join $root build test_ccii]
file delete -force $scratch
file mkdir $scratch

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# "name = value" lines of a log, among the simulator's other output
proc ::test::figures_of {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# limit of a project row in signoff/qosc.toml
proc ::test::row_limit {row bound} {
    variable root
    set text [read_text [file join $root signoff qosc.toml]]
    if {![regexp -indices "\nname +=\\s*\"$row\"" $text place]} {
        error "row $row not in signoff/qosc.toml"
    }
    set start [lindex $place 0]
    set block [string range $text $start [expr {[string first {[[} $text $start] - 1}]]
    if {![regexp "\n$bound +=\\s*(\\S+)" $block -> value]} {
        error "row $row has no $bound"
    }
    return $value
}

# a figure inside both bounds of a row
proc ::test::holds_row {name value row} {
    expect {$value >= [row_limit $row min] && $value <= [row_limit $row max]} "$name = $value, outside $row"
}

# a log with the value of each NAME replaced
proc ::test::edited_log {source target changes} {
    set text [read_text $source]
    dict for {name value} $changes {
        if {![regsub -line "^$name = .*$" $text "$name = $value" text]} {
            error "$source has no $name"
        }
    }
    return [write_text $target $text]
}

proc ::test::post {mode path {temp 27} {hbt typ}} {
    variable root
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} [list SIGNOFF_TEMP $temp SIGNOFF_HBT $hbt] {
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set result [run_command tclsh [file join $root benches ccii_post.tcl] $mode $path]
    unset -nocomplain ::env(SIGNOFF_TEMP) ::env(SIGNOFF_HBT)
    array set ::env $saved
    return $result
}

proc ::test::post_figures {mode path} {
    lassign [post $mode $path] status output
    expect {$status == 0} "post $mode failed: $output"
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed post line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc ::test::post_refused {mode path fragment {temp 27} {hbt typ}} {
    lassign [post $mode $path $temp $hbt] status output
    expect {$status == 1} "post $mode exit status $status, not 1: $output"
    expect {[string first $fragment $output] >= 0} "output lacks '$fragment': $output"
    expect {![regexp -line {^rx_ratio = |^vce_max_v = } $output]} "refusal printed a figure: $output"
}

# Run a deck at tt on the given cell text, as signoff would: kit models,
# the corner's temperature and supply, the cells, the deck.
proc ::test::deck_run {name source cells params} {
    variable root
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set folder [file join $root build test_ccii $name]
    set body [join [lrange [split [read_text $source] \n] 1 end] \n]
    # signoff finds included bench bodies on its source path; here they go inline
    while {[regexp -line {^\.include (benches/\S+)$} $body line included]} {
        set body [string map [list $line [read_text [file join $root $included]]] $body]
    }
    set text "* $name\n.lib $kit/cornerMOShv.lib mos_tt\n.lib $kit/cornerHBT.lib hbt_typ\n"
    append text ".lib $kit/cornerRES.lib res_typ\n.lib $kit/cornerCAP.lib cap_typ\n"
    append text ".temp 27\n.include cells.spice\n.param vdd=2.5\n"
    append text [regsub {\.end\s*$} $body ""]
    foreach {key value} $params {
        append text ".param $key=$value\n"
    }
    append text ".end\n"
    set deck_path [write_text [file join $root build test_ccii $name.sp] $text]
    set cells_path [write_text [file join $root build test_ccii $name.cells/cells.spice] $cells]
    set code [catch {exec $root/benches/run_deck.sh $deck_path $folder $cells_path 2>@1} output]
    expect {$code == 0} "bench $name failed: $output"
    return [list [figures $folder/figures] $folder/run.log]
}

# ccii_op.sp and ccii_ac.sp with lz and path run the deck of that cell,
# which sets the two itself.
proc ::test::bench_run {name deck cells params} {
    variable root
    if {[regexp {^ccii_(op|ac)\.sp$} $deck -> kind]} {
        set lz [expr {[dict exists $params lz] ? [dict get $params lz] : 0}]
        set path [expr {[dict exists $params path] ? [dict get $params path] : 0}]
        set cell [dict get {00 ccii 10 ccii_lz 01 ccii_p 11 ccii_p_lz} $lz$path]
        set deck ${cell}_$kind.sp
        set params [dict remove $params lz path]
    }
    return [deck_run $name [file join $root benches $deck] $cells $params]
}

# every conveyor cell, because ngspice wants each cell that a deck names
set plain ""
foreach cell {ccii ccii_lz ccii_p ccii_p_lz} {
    append plain [read_text [file join $root cells $cell.spice]]
}

# the sinks and the PMOS feed cut from the bias input: no current flows
set unbiased [regsub -all -line {^(XM(?:A|C)_\d+|XMR2)(\s+\S+\s+)ibias } $plain {\1\2vss }]

# ---------------------------------------------------------------------------
# Search and dead conveyor
# ---------------------------------------------------------------------------

case "ccii_op finds the Ic that gives 502 ohm at tt" {
    lassign [bench_run op_plain ccii_op.sp $plain {rx_target 502}] figures log
    expect {[dict get $figures dead] == 0} "dead conveyor"
    set rx [dict get $figures rx_ohm]
    expect {abs($rx / 502.0 - 1) < 1e-3} "rx_ohm = $rx, not 502"
}

case "ccii_op on ccii_lz prints the margin of each of the four Z strings" {
    lassign [bench_run op_long_z ccii_op.sp $plain {rx_target 502 lz 1}] figures log
    expect {[dict get $figures dead] == 0} "dead conveyor"
    expect {[dict get $figures long_z] == 1} "long_z = [dict get $figures long_z]"
    foreach string {1 2 3 4} {
        set margin [dict get $figures margin_mz_$string]
        expect {$margin >= [row_limit ccii_lz_margin_v min]} "margin_mz_$string = $margin"
    }
}

case "ccii_ac at 502 ohm and tt holds its rows and lags in their sense" {
    lassign [bench_run ac_plain ccii_ac.sp $plain {rx_target 502}] figures log
    expect {[dict get $figures dead] == 0} "dead conveyor"
    foreach {name row} {alpha ccii_alpha beta ccii_beta} {
        holds_row $name [dict get $figures $name] $row
    }
    set ic [dict get $figures ic_ua]
    expect {$ic > 400 && $ic < 520} "ic_ua = $ic, not near 0.23 V / 502 ohm"
    foreach {name high} {lag_fol_400_deg 20 lag_fol_800_deg 20 lag_mir_400_deg 10 lag_mir_800_deg 10} {
        set value [dict get $figures $name]
        expect {$value > 0 && $value < $high} "$name = $value, not a lag below $high"
    }
    expect {[dict get $figures lag_fol_800_deg] > [dict get $figures lag_fol_400_deg]} "follower lag falls with frequency"
    set ratio [dict get [post_figures ac $log] rx_ratio]
    holds_row rx_ratio $ratio ccii_rx_ratio
}

case "ccii_op on ccii_p prints one margin for each bias member" {
    lassign [bench_run op_path ccii_op.sp $plain {rx_target 502 path 1}] figures log
    expect {[dict get $figures dead] == 0} "dead conveyor"
    expect {[dict get $figures path_cell] == 1} "path_cell = [dict get $figures path_cell]"
    set printed [lsort [lsearch -all -inline -glob [dict keys $figures] margin_*]]
    set members [lsort {margin_mr1 margin_ma margin_mc margin_mr2 margin_mp margin_mb margin_mx margin_mz}]
    expect {$printed eq $members} "margins printed: $printed"
    foreach name $members {
        set margin [dict get $figures $name]
        expect {$margin >= [row_limit ccii_p_margin_v min]} "$name = $margin"
    }
    set margin [dict get [post_figures op $log] margin_min_v]
    expect {$margin >= [row_limit ccii_p_margin_v min]} "margin_min_v = $margin"
}

case "ccii_ac on ccii_p holds its rows with the unit counts of the path cell" {
    lassign [bench_run ac_path ccii_ac.sp $plain {rx_target 502 path 1}] figures log
    expect {[dict get $figures dead] == 0} "dead conveyor"
    foreach {member units} {q1 1 q2 1 q3 2 q4 1 q5 1} {
        expect {[dict get $figures units_$member] == $units} "units_$member = [dict get $figures units_$member]"
    }
    foreach {name row} {alpha ccii_p_alpha beta ccii_p_beta} {
        holds_row $name [dict get $figures $name] $row
    }
    set ratio [dict get [post_figures ac $log] rx_ratio]
    holds_row rx_ratio $ratio ccii_p_rx_ratio
}

# ---------------------------------------------------------------------------
# Replica units against the DUT's own probes
# ---------------------------------------------------------------------------

# Each figure of the DUT deck against the benches' figure of its member: a
# unit margin (margin_x<member>_<k>) against margin_<member>, the drain-side
# unit of long-Z string k against margin_mz_<k>, a summed input against the
# same name. Every member margin and input of the benches must be met.
proc ::test::agrees {bench dut} {
    set met [list]
    dict for {name value} $dut {
        if {[regexp {^margin_xmzb_(\d)$} $name -> string]} {
            set member margin_mz_$string
        } elseif {[regexp {^margin_x(m[a-z0-9]+?)(_\d+)?$} $name -> device]} {
            set member margin_$device
        } else {
            set member $name
        }
        expect {[dict exists $bench $member]} "the benches print no $member for $name"
        set got [dict get $bench $member]
        if {[string match margin_* $member]} {
            expect {abs($got - $value) < 1e-5} "$member = $got, $name = $value"
        } else {
            expect {abs($got / $value - 1) < 1e-4} "$member = $got, $name = $value"
        }
        lappend met $member
    }
    foreach name [dict keys $bench] {
        if {[regexp {^(margin_m|op_)} $name]} {
            expect {$name in $met} "$name of the benches has no DUT figure"
        }
    }
}

# Both benches on BENCH_CELLS, then the DUT deck on DUT_CELLS at the Ic that
# they found. The Ic goes over with the 6 digits of ic_ua, which moves a
# margin by well under 1 uV.
proc ::test::replicas_agree {name bench_cells dut_cells params} {
    variable root
    lassign [bench_run ${name}_op ccii_op.sp $bench_cells $params] op
    lassign [bench_run ${name}_ac ccii_ac.sp $bench_cells $params] ac
    expect {[dict get $op dead] == 0 && [dict get $ac dead] == 0} "dead conveyor"
    expect {[dict get $op ic_ua] == [dict get $ac ic_ua]} "ic_ua [dict get $op ic_ua] and [dict get $ac ic_ua]"
    set bias [list ibias_fixed [expr {[dict get $op ic_ua] * 1e-6 / 8}]]
    set deck [file join $root tests cases ccii_dut_probes.sp]
    lassign [deck_run ${name}_dut $deck $dut_cells [concat $params $bias]] dut
    agrees [dict merge $op $ac] $dut
}

case "the conveyor benches probe no device inside xdut" {
    foreach deck [glob -tails -directory [file join $root benches] ccii*_op.sp ccii*_ac.sp ccii_*.inc] {
        set text [read_text [file join $root benches $deck]]
        expect {![regexp -nocase {@[a-z]\.xdut\.} $text]} "$deck probes a device of xdut"
    }
}

# The second simulation of the replicas. A replica on a swapped terminal or
# a member figure off by a unit count misses it by far more than 10 uV or
# 1e-4.
foreach {cell params} {
    ccii      {rx_target 502}
    ccii_lz   {rx_target 502 lz 1}
    ccii_p    {rx_target 502 path 1}
    ccii_p_lz {rx_target 502 path 1 lz 1}
} {
    case "replicas in $cell give the figures of its own units at tt and 502 ohm" {
        replicas_agree replica_$cell $plain $plain $params
    }
}

case "replicas in ccii_p with two output mirror units give the figures of its own units" {
    set folder [file join $scratch mirror_units_2]
    exec tclsh [file join $root benches path_units.tcl] 2 $folder
    set cells ""
    foreach path [list [file join $root cells ccii.spice] [file join $root cells ccii_lz.spice] \
                      [file join $folder ccii_p.spice] [file join $folder ccii_p_lz.spice]] {
        append cells [read_text $path]
    }
    replicas_agree replica_units_2 $cells $cells {rx_target 502 path 1 mirror_units 2}
}

# An extracted cell names its devices X0, X1 and so on.
case "the benches read ccii with renumbered devices as they read its schematic" {
    set count 0
    set renumbered [list]
    foreach line [split $plain \n] {
        if {[regexp {^X\S+(\s.*)$} $line -> rest]} {
            set line X[incr count]$rest
        }
        lappend renumbered $line
    }
    replicas_agree replica_renumbered [join $renumbered \n] $plain {rx_target 502}
}

# ---------------------------------------------------------------------------
# Path bench
# ---------------------------------------------------------------------------

# The second simulation: with node 5 loaded by 0.12 pF in place of the AC
# ground, V5 = -Iz2 / (jwC5 + Y), so V5 leads V1 by 90 deg less the path
# lag, plus the loss lead of Y. A path lag of the wrong sign or twice its
# size misses this by at least the lag itself.
case "ccii_path: node 5 on 0.12 pF leads V1 by 90 deg less the path lag at tt and 502 ohm" {
    lassign [bench_run path_cells ccii_path.sp $plain {rx_target 502 path 1}] figures log
    expect {[dict get $figures dead] == 0} "dead chain"
    expect {[dict get $figures path_cell] == 1} "path_cell = [dict get $figures path_cell]"
    set rx [dict get $figures rx_ohm]
    expect {abs($rx / 502.0 - 1) < 1e-3} "rx_ohm = $rx, not 502"
    set lag [dict get $figures path_lag_deg]
    set lead [dict get $figures n5_lead_deg]
    set loss [dict get $figures n5_loss_deg]
    expect {$lag > 1 && $lag < 10} "path_lag_deg = $lag"
    expect {$loss > 0 && $loss < 2} "n5_loss_deg = $loss, not a small lead"
    expect {abs($lead - (90 - $lag + $loss)) < 0.01} "n5_lead_deg = $lead, not 90 - $lag + $loss"
    expect {abs($lead - (90 + $lag + $loss)) > 1} "a swapped lag would pass"
    expect {abs([dict get $figures n5_error_deg]) < 0.01} "n5_error_deg = [dict get $figures n5_error_deg]"
    set share [dict get $figures fr_lag_deg]
    expect {$share > 0 && $share < $lag} "fr_lag_deg = $share, not a part of $lag"
    expect {[dict get $figures path_lag_800_deg] > [dict get $figures path_lag_400_deg]} "the lag falls with frequency"
}

case "ccii_path on ccii and ccii_lz lags more than on the path cells" {
    lassign [bench_run path_plain ccii_path.sp $plain {rx_target 502}] figures log
    expect {[dict get $figures path_cell] == 0} "path_cell = [dict get $figures path_cell]"
    set ic [dict get $figures ic_ua]
    expect {$ic > 400 && $ic < 520} "ic_ua = $ic, not the Ic of ccii at 502 ohm"
    set lag [dict get $figures path_lag_deg]
    expect {$lag > 6 && $lag < 15} "path_lag_deg = $lag"
    expect {abs([dict get $figures n5_error_deg]) < 0.01} "n5_error_deg = [dict get $figures n5_error_deg]"
}

case "ccii_path prints failing numbers for an unbiased chain" {
    lassign [bench_run path_dead ccii_path.sp $unbiased {rx_target 502}] figures log
    expect {[dict get $figures dead] == 1} "not found dead"
    foreach name {path_lag_deg path_lag_400_deg path_lag_800_deg fr_lag_deg n5_error_deg} {
        expect {[dict get $figures $name] == 180} "$name = [dict get $figures $name]"
    }
}

case "the unbiased test cell cuts every sink and the PMOS feed" {
    expect {[regexp -all -line {^XM(?:A|C)_\d+\s+\S+\s+vss } $unbiased] == 20} "not every sink is cut"
    expect {[regexp -all -line {^XMR2\s+\S+\s+vss } $unbiased] == 2} "PMOS feed not cut"
}

foreach {label run cells params} {
    "an unbiased conveyor"                     op_dead    unbiased {rx_target 502}
    "a conveyor at 0.8 V, too low to bias"     op_vdd_0.8 plain    {rx_target 502 vdd 0.8}
    "a conveyor at 1.4 V, biased but saturated" op_vdd_1.4 plain   {rx_target 502 vdd 1.4}
} {
    case "ccii_op prints failing numbers for $label" {
        lassign [bench_run $run ccii_op.sp [set $cells] $params] figures log
        expect {[dict get $figures dead] == 1} "not found dead"
        expect {[dict get $figures offset_mv] == 1000} "offset_mv = [dict get $figures offset_mv]"
        set post [post_figures op $log]
        expect {[dict get $post vce_max_v] == 99} "vce_max_v = [dict get $post vce_max_v]"
        expect {[dict get $post margin_min_v] == -1} "margin_min_v = [dict get $post margin_min_v]"
    }
}

case "ccii_ac prints failing numbers for an unbiased conveyor" {
    lassign [bench_run ac_dead ccii_ac.sp $unbiased {rx_target 502}] figures log
    expect {[dict get $figures dead] == 1} "not found dead"
    expect {[dict get $figures alpha] == 0} "alpha = [dict get $figures alpha]"
    expect {[dict get $figures beta] == 0} "beta = [dict get $figures beta]"
    foreach name {lag_fol_deg lag_mir_deg lag_fol_400_deg lag_fol_800_deg lag_mir_400_deg
                  lag_mir_800_deg lag_c3_400_deg lag_c3_800_deg} {
        expect {[dict get $figures $name] == 180} "$name = [dict get $figures $name]"
    }
    expect {[dict get [post_figures ac $log] rx_ratio] == 0} "rx_ratio not 0"
}

# ---------------------------------------------------------------------------
# Post script: worst device, both orders
# ---------------------------------------------------------------------------

set op_log [file join $root tests cases ccii_op_figures.txt]
set ac_log [file join $root tests cases ccii_ac_figures.txt]

foreach {label changes name value} {
    "largest VCE first"        {vce_q1 1.61}               vce_max_v    1.61
    "largest VCE last"         {vce_qr 1.61}               vce_max_v    1.61
    "larger of two VCE, 1.7 first" {vce_q1 1.7 vce_qr 1.6} vce_max_v    1.7
    "larger of two VCE, 1.7 last"  {vce_q1 1.6 vce_qr 1.7} vce_max_v    1.7
    "smallest margin first"    {margin_mr1 0.05}           margin_min_v 0.05
    "smallest margin last"     {margin_mz 0.05}            margin_min_v 0.05
    "smaller of two margins, 0.04 first" {margin_mr1 0.04 margin_mz 0.05} margin_min_v 0.04
    "smaller of two margins, 0.04 last"  {margin_mr1 0.05 margin_mz 0.04} margin_min_v 0.04
} {
    case "ccii post picks the $label" {
        set path [edited_log $op_log [file join $scratch op_[string map {" " _ , ""} $label].log] $changes]
        set got [dict get [post_figures op $path] $name]
        expect {$got == $value} "$name = $got, not $value"
    }
}

set lz_log [file join $root tests cases ccii_lz_op_figures.txt]

foreach {label changes value} {
    "smallest long-Z margin first"              {margin_mz_1 0.05}                  0.05
    "smallest long-Z margin last"               {margin_mz_4 0.05}                  0.05
    "smaller of two long-Z margins, 0.04 first" {margin_mz_1 0.04 margin_mz_4 0.05} 0.04
    "smaller of two long-Z margins, 0.04 last"  {margin_mz_1 0.05 margin_mz_4 0.04} 0.04
} {
    case "ccii post picks the $label" {
        set path [edited_log $lz_log [file join $scratch lz_[string map {" " _ , ""} $label].log] $changes]
        set got [dict get [post_figures op $path] margin_min_v]
        expect {$got == $value} "margin_min_v = $got, not $value"
    }
}

set path_log [file join $root tests cases ccii_p_op_figures.txt]

foreach {label changes value} {
    "smallest path-cell margin first"              {margin_mr1 0.05}               0.05
    "smallest path-cell margin last"               {margin_mz 0.05}                0.05
    "smaller of two path-cell margins, 0.04 first" {margin_ma 0.04 margin_mb 0.05} 0.04
    "smaller of two path-cell margins, 0.04 last"  {margin_ma 0.05 margin_mb 0.04} 0.04
} {
    case "ccii post picks the $label" {
        set path [edited_log $path_log [file join $scratch p_[string map {" " _ , "" - ""} $label].log] $changes]
        set got [dict get [post_figures op $path] margin_min_v]
        expect {$got == $value} "margin_min_v = $got, not $value"
    }
}

# ---------------------------------------------------------------------------
# Post script: just past each limit
# ---------------------------------------------------------------------------

case "ccii post prints a VCE just past its row" {
    set limit [row_limit ccii_vce_max_v max]
    set path [edited_log $op_log [file join $scratch op_vce_past.log] [list vce_q3 [expr {$limit + 1e-3}]]]
    set got [dict get [post_figures op $path] vce_max_v]
    expect {$got > $limit} "vce_max_v = $got meets $limit"
}

case "ccii post prints a margin just past its row" {
    set limit [row_limit ccii_margin_v min]
    set path [edited_log $op_log [file join $scratch op_margin_past.log] [list margin_mx [expr {$limit - 1e-3}]]]
    set got [dict get [post_figures op $path] margin_min_v]
    expect {$got < $limit} "margin_min_v = $got meets $limit"
}

case "ccii post prints a long-Z string margin just past its row" {
    set limit [row_limit ccii_lz_margin_v min]
    set path [edited_log $lz_log [file join $scratch lz_margin_past.log] [list margin_mz_3 [expr {$limit - 1e-3}]]]
    set got [dict get [post_figures op $path] margin_min_v]
    expect {$got < $limit} "margin_min_v = $got meets $limit"
}

foreach {bound factor} {max 1.0005 min 0.9995} {
    case "ccii post prints an Rx ratio just past its row's $bound" {
        set limit [row_limit ccii_rx_ratio $bound]
        set expression [dict get [post_figures ac $ac_log] rx_expr_ohm]
        set rx [expr {$expression * $limit * $factor}]
        set path [edited_log $ac_log [file join $scratch ac_ratio_$bound.log] [list rx_ohm $rx]]
        set got [dict get [post_figures ac $path] rx_ratio]
        expect {$bound eq "max" ? $got > $limit : $got < $limit} "rx_ratio = $got meets $limit"
    }
}

case "ccii post prints a path-cell B-source margin just past its row" {
    set limit [row_limit ccii_p_margin_v min]
    set path [edited_log $path_log [file join $scratch p_margin_past.log] [list margin_mb [expr {$limit - 1e-3}]]]
    set got [dict get [post_figures op $path] margin_min_v]
    expect {$got < $limit} "margin_min_v = $got meets $limit"
}

case "ccii post Rx of the path cell is the expression with its own unit counts" {
    set path_ac [file join $root tests cases ccii_p_ac_figures.txt]
    set logged [figures_of $path_ac]
    set op [dict merge [dict create temp 27 units {1 1 2 1 1}] [::felqo::ccii::resistances typ]]
    foreach key {ic1 ic2 ic3 ic4 ic5 beta ga gb gc gx gz gr} {
        dict set op $key [dict get $logged op_$key]
    }
    set expected [::felqo::ccii::rx $op]
    set default [::felqo::ccii::rx [dict remove $op units]]
    set got [dict get [post_figures ac $path_ac] rx_expr_ohm]
    expect {abs($got / $expected - 1) < 1e-5} "rx_expr_ohm $got, not $expected"
    # fewer units, larger re and rb of each member: about 20 ohm at 502 ohm
    expect {$expected - $default > 10} "unit counts change Rx by [expr {$expected - $default}] ohm only"
}

case "ccii post Rx is the expression at the logged operating point" {
    set logged [figures_of $ac_log]
    set op [dict merge [dict create temp 27] [::felqo::ccii::resistances typ]]
    foreach key {ic1 ic2 ic3 ic4 ic5 beta ga gb gc gx gz gr} {
        dict set op $key [dict get $logged op_$key]
    }
    set expected [::felqo::ccii::rx $op]
    set post [post_figures ac $ac_log]
    expect {abs([dict get $post rx_expr_ohm] / $expected - 1) < 1e-5} "rx_expr_ohm [dict get $post rx_expr_ohm], not $expected"
    set ratio [expr {[dict get $logged rx_ohm] / $expected}]
    expect {abs([dict get $post rx_ratio] / $ratio - 1) < 1e-5} "rx_ratio [dict get $post rx_ratio], not $ratio"
}

# ---------------------------------------------------------------------------
# Post script: missing or garbled input
# ---------------------------------------------------------------------------

case "ccii post refuses a missing log" {
    post_refused op [file join $scratch absent.log] "cannot read"
    post_refused ac [file join $scratch absent.log] "cannot read"
}

case "ccii post refuses a garbled device figure" {
    set path [edited_log $op_log [file join $scratch op_garbled.log] {margin_mb 0.3.1}]
    post_refused op $path "margin_mb"
}

case "ccii post refuses a log without a device figure" {
    set text [regsub -line {^vce_q4 = .*\n} [read_text $op_log] ""]
    post_refused op [write_text [file join $scratch op_lacking.log] $text] "no vce_q4"
}

case "ccii post refuses a long-Z log without its fourth string" {
    set text [regsub -line {^margin_mz_4 = .*\n} [read_text $lz_log] ""]
    post_refused op [write_text [file join $scratch lz_lacking.log] $text] "no margin_mz_4"
}

case "ccii post refuses a missing or garbled long_z" {
    set text [regsub -line {^long_z = .*\n} [read_text $op_log] ""]
    post_refused op [write_text [file join $scratch op_no_long_z.log] $text] "no long_z"
    post_refused op [edited_log $op_log [file join $scratch op_long_z_2.log] {long_z 2}] "neither 0 nor 1"
    post_refused op [edited_log $op_log [file join $scratch op_long_z_x.log] {long_z yes}] "long_z"
}

case "ccii post refuses a path-cell log without its B-source margin" {
    set text [regsub -line {^margin_mb = .*\n} [read_text $path_log] ""]
    post_refused op [write_text [file join $scratch p_lacking.log] $text] "no margin_mb"
}

# a log of the benches before the replicas gave a margin for each unit
case "ccii post refuses unit margins in place of a member's" {
    set text [regsub -line {^margin_ma = .*\n} [read_text $op_log] "margin_ma_1 = 0.431\nmargin_ma_2 = 0.431\n"]
    post_refused op [write_text [file join $scratch op_unit_margins.log] $text] "no margin_ma"
}

case "ccii post refuses a missing or fractional unit count" {
    set text [regsub -line {^units_q3 = .*\n} [read_text $ac_log] ""]
    post_refused ac [write_text [file join $scratch ac_no_units.log] $text] "no units_q3"
    post_refused ac [edited_log $ac_log [file join $scratch ac_units_half.log] {units_q4 1.5}] "not a unit count"
    post_refused ac [edited_log $ac_log [file join $scratch ac_units_zero.log] {units_q5 0}] "not a unit count"
}

case "ccii post refuses a garbled operating point" {
    set path [edited_log $ac_log [file join $scratch ac_garbled.log] {op_ic3 nan}]
    post_refused ac $path "op_ic3"
}

case "ccii post refuses a log without an operating point" {
    set text [regsub -line {^op_gr = .*\n} [read_text $ac_log] ""]
    post_refused ac [write_text [file join $scratch ac_lacking.log] $text] "no op_gr"
}

case "ccii post refuses a missing or garbled temperature" {
    post_refused ac $ac_log "SIGNOFF_TEMP" ""
    post_refused ac $ac_log "SIGNOFF_TEMP" "warm"
}

case "ccii post refuses a missing or unknown HBT corner" {
    post_refused ac $ac_log "SIGNOFF_HBT" 27 ""
    post_refused ac $ac_log "nokit" 27 nokit
}

case "ccii post takes re and rb at the HBT corner" {
    set typical [dict get [post_figures ac $ac_log] rx_expr_ohm]
    lassign [post ac $ac_log 27 wcs] status output
    expect {$status == 0} "post failed: $output"
    regexp -line {^rx_expr_ohm = (\S+)$} $output -> slow
    # wcs adds 0.27 of re4 + 2 re3 (28.52 ohm) and a little rb/beta
    set added [expr {$slow - $typical}]
    expect {$added > 7.0 && $added < 8.0} "wcs adds $added ohm, not about 7.7"
}

case "ccii post refuses an unknown mode" {
    post_refused dc $ac_log "usage"
}

case "each conveyor deck names its one cell and includes the shared body" {
    foreach {cell kind} {ccii op ccii ac ccii_lz op ccii_lz ac ccii_p op ccii_p ac ccii_p_lz op ccii_p_lz ac} {
        set text [read_text [file join $root benches ${cell}_$kind.sp]]
        set named [regexp -all -inline -line {^xdut\s.*\s(\S+)$} $text]
        expect {[llength $named] == 2 && [lindex $named 1] eq $cell} "${cell}_$kind.sp names [lmap {- c} $named {set c}]"
        expect {[regexp -line "^\\.include benches/ccii_$kind\\.inc\$" $text]} "${cell}_$kind.sp lacks its body"
    }
}
