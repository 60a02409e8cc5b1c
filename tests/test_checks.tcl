# ---------------------------------------------------------------------------
# test_checks.tcl
# Centroid and guard-ring checks on built and planted layouts
# ---------------------------------------------------------------------------

source [file join $root checks centroid.tcl]
source [file join $root checks guard_ring.tcl]

set scratch [file join $root build test_checks]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root tests cases]
set structures [file join $root structures]

# Planted layout made by tests/cases/edit_layout.py from a built tiling.
proc ::test::planted {name args} {
    variable root
    set out [file join $root build test_checks $name.gds]
    exec $::env(PYTHON_EXE) [file join $root tests cases edit_layout.py] out=$out {*}$args 2>@1
    return $out
}

# units text of a case file, comments dropped
proc ::test::units_case {name} {
    variable root
    set file [open [file join $root tests cases three_groups_$name.units] r]
    set lines [lsearch -all -inline -not -regexp [split [read $file] \n] {^#}]
    close $file
    set structure [load [file join $root tests cases three_groups.tcl]]
    return [list $structure [::felqo::check::parse_units three_groups npn13G2 [join $lines \n]]]
}

proc ::test::gds {name} {
    variable root
    return [file join $root build gds $name.gds]
}

# ---------------------------------------------------------------------------
# Centroid judgement
# ---------------------------------------------------------------------------

foreach {name pair} {worst_first {A B} worst_last {B C}} {
    case "centroid picks the worst pair when it is judged [string map {worst_ {}} $name]" {
        lassign [units_case $name] structure units
        set result [::felqo::check::centroid $structure $units]
        expect {![dict get $result pass]} "passed: [dict get $result lines]"
        expect {abs([dict get $result worst] - 7.0) < 1e-9} "worst [dict get $result worst], not 7.0"
        set line [lindex [dict get $result lines] 0]
        expect {[string first "groups [lindex $pair 0] and [lindex $pair 1] lie 7.0 nm apart" $line] >= 0} $line
    }
}

case "centroid fails two groups exactly one grid step apart" {
    lassign [units_case at_limit] structure units
    set result [::felqo::check::centroid $structure $units]
    expect {![dict get $result pass]} "passed at 5.0 nm"
    expect {[string first "groups A and C lie 5.0 nm apart" [lindex [dict get $result lines] 0]] >= 0} \
        [dict get $result lines]
}

case "centroid passes two groups 4.9 nm apart" {
    lassign [units_case inside_limit] structure units
    set result [::felqo::check::centroid $structure $units]
    expect {[dict get $result pass]} [dict get $result lines]
    expect {abs([dict get $result worst] - 4.9) < 1e-9} "worst [dict get $result worst]"
}

case "centroid fails a member with a unit missing" {
    lassign [units_case count_short] structure units
    set result [::felqo::check::centroid $structure $units]
    expect {![dict get $result pass]} "passed"
    expect {[string first "member C has 1 units in the layout, 2 in the description" [join [dict get $result lines]]] >= 0} \
        [dict get $result lines]
}

case "centroid refuses a unit on no member's nets" {
    lassign [units_case stranger] structure units
    refused {::felqo::check::centroid $structure $units} {} {"unit at (-100.00, 0.00)" "e=none" "no member's"}
}

case "centroid refuses a cut line of units" {
    refused {units_case garbled} {} {"unparsed line"}
}

case "centroid refuses an empty units listing" {
    set structure [load [file join $cases three_groups.tcl]]
    set result [::felqo::check::centroid $structure {}]
    expect {![dict get $result pass]} "passed with no units"
}

case "centroid refuses a units header for another cell" {
    refused {::felqo::check::parse_units three_groups npn13G2 "units other npn13G2 0 dbu 0.001"} {} {"unexpected first line"}
}

# ---------------------------------------------------------------------------
# Centroid on built and planted layouts
# ---------------------------------------------------------------------------

foreach path [lsort [glob [file join $structures *.tcl]]] {
    set name [file rootname [file tail $path]]
    case "centroid passes the built $name" {
        expect_status [run_check centroid.tcl [gds $name] $path] 0 [list "centroid: $name: PASS"]
    }
}

case "centroid fails the quad with Q1 moved one grid step of its group's centroid in x" {
    set layout [planted quad_q1_x10 edit=move gds=[gds hbt_quad] cell=hbt_quad x=10650 y=18550 dx=10 dy=0]
    expect_status [run_check centroid.tcl $layout $structures/hbt_quad.tcl] 1 \
        {"groups Q1,Q3 and Q2,Q4 lie 5.0 nm apart"}
}

case "centroid fails the quad with Q2 moved one grid step of its group's centroid in y" {
    set layout [planted quad_q2_y10 edit=move gds=[gds hbt_quad] cell=hbt_quad x=17750 y=18550 dx=0 dy=-10]
    expect_status [run_check centroid.tcl $layout $structures/hbt_quad.tcl] 1 \
        {"groups Q1,Q3 and Q2,Q4 lie 5.0 nm apart"}
}

case "centroid passes the quad with Q1 moved half a grid step of its group's centroid" {
    set layout [planted quad_q1_x5 edit=move gds=[gds hbt_quad] cell=hbt_quad x=10650 y=18550 dx=5 dy=0]
    expect_status [run_check centroid.tcl $layout $structures/hbt_quad.tcl] 0 {"agree within 2.5 nm"}
}

# one unit of each other leaf moved 10 nm: the group's centroid moves by
# 10 nm over its unit count; the unit's place comes from the tile plan
foreach {structure instance unit fragment} {
    mos_nmirror MA_1 hvnmos_4000x1000_unit "groups MA and MB lie 10.0 nm apart"
    mos_pmirror MC_1 hvpmos_4000x1000_unit "groups MA,MB and MC lie 5.0 nm apart"
    mim_array   CA_1 mim_unit              "groups CA and CB lie 5.0 nm apart"
    rppd_pair   RA_1 rppd_unit_w1_l4       "groups RA and RB lie 5.0 nm apart"
} {
    case "centroid fails $structure with one unit moved 10 nm" {
        set plan [::felqo::plan [load $structures/$structure.tcl]]
        set place [lsearch -inline -index 1 [dict get $plan units] $instance]
        expect {$place ne ""} "no unit $instance in the plan"
        set layout [planted ${structure}_x10 edit=move gds=[gds $structure] cell=$structure unit=$unit \
            x=[dict get $place x] y=[dict get $place y] dx=10 dy=0]
        expect_status [run_check centroid.tcl $layout $structures/$structure.tcl] 1 [list $fragment]
    }
}

case "centroid fails the mirror with one Q5 unit moved 10 nm" {
    set layout [planted mirror_q5_x10 edit=move gds=[gds hbt_mirror] cell=hbt_mirror x=17750 y=11040 dx=10 dy=0]
    expect_status [run_check centroid.tcl $layout $structures/hbt_mirror.tcl] 1 {"groups Q4 and Q5 lie 5.0 nm apart"}
}

case "centroid stops without PYTHON_EXE" {
    set saved $::env(PYTHON_EXE)
    set ::env(PYTHON_EXE) ""
    set result [run_check centroid.tcl [gds hbt_quad] $structures/hbt_quad.tcl]
    set ::env(PYTHON_EXE) $saved
    expect_status $result 2 {"PYTHON_EXE is not set"}
}

# ---------------------------------------------------------------------------
# Inputs that neither check can judge
# ---------------------------------------------------------------------------

garbled_file $scratch/garbled.gds "not a stream file"
foreach {check label} {centroid.tcl centroid guard_ring.tcl {guard ring}} {
    set quad [file join $structures hbt_quad.tcl]
    foreach {what layout description fragment} [list \
            "a missing GDS"                      $scratch/absent.gds  $quad               "cannot read" \
            "a garbled GDS"                      $scratch/garbled.gds $quad               "cannot read" \
            "a GDS without the structure's cell" [gds hbt_pair]       $quad               "holds no cell hbt_quad" \
            "a missing description"              [gds hbt_quad]       $scratch/absent.tcl "cannot be read" \
            "a garbled description"              [gds hbt_quad]       $cases/garbled.tcl  "description"] {
        case "$label stops on $what" {
            expect_status [run_check $check $layout $description] 2 [list $fragment]
        }
    }
}

# ---------------------------------------------------------------------------
# Guard ring on built and planted layouts
# ---------------------------------------------------------------------------

foreach path [lsort [glob [file join $structures *.tcl]]] {
    set name [file rootname [file tail $path]]
    case "guard ring passes the built $name" {
        set type [dict get [load $path] guard type]
        expect_status [run_check guard_ring.tcl [gds $name] $path] 0 [list "$name 1: PASS closed $type loop"]
    }
}

foreach side {n e s w} {
    case "guard ring fails the quad with its $side segment removed" {
        set layout [planted quad_drop_$side edit=drop gds=[gds hbt_quad] cell=hbt_quad side=$side]
        set word [dict get {n north e east s south w west} $side]
        expect_status [run_check guard_ring.tcl $layout $structures/hbt_quad.tcl] 1 \
            [list "hbt_quad 1: FAIL" "along the whole $word side"]
    }
}

case "guard ring fails a ring not tied to its label" {
    set layout [planted quad_untied edit=untie gds=[gds hbt_quad] cell=hbt_quad]
    expect_status [run_check guard_ring.tcl $layout $structures/hbt_quad.tcl] 1 \
        {"hbt_quad 1: FAIL" "tied to no label, not to its net vss"}
}

case "guard ring fails a ring without contacts" {
    set layout [planted quad_uncontacted edit=uncontact gds=[gds hbt_quad] cell=hbt_quad]
    expect_status [run_check guard_ring.tcl $layout $structures/hbt_quad.tcl] 1 \
        {"hbt_quad 1: FAIL" "holds no contact"}
}

case "guard ring passes two structures whose rings lie 0.2 um apart" {
    set layout [planted pair_mirror_apart edit=abut gds=[gds hbt_pair] with=[gds hbt_mirror] cell=hbt_pair gap=0.2]
    expect_status [run_check guard_ring.tcl $layout $structures/hbt_pair.tcl $structures/hbt_mirror.tcl] 0 \
        {"hbt_pair 1: PASS" "hbt_mirror 1: PASS"}
}

case "guard ring fails two structures that share a rung" {
    set layout [planted pair_mirror_shared edit=abut gds=[gds hbt_pair] with=[gds hbt_mirror] cell=hbt_pair gap=-0.8]
    expect_status [run_check guard_ring.tcl $layout $structures/hbt_pair.tcl $structures/hbt_mirror.tcl] 1 \
        {"hbt_pair 1: FAIL" "hbt_mirror 1: FAIL" "so it is shared"}
}

case "guard ring fails two structures whose shared rung is deleted" {
    set layout [planted pair_mirror_no_rung edit=abut gds=[gds hbt_pair] with=[gds hbt_mirror] cell=hbt_pair gap=-0.8 drop=1]
    expect_status [run_check guard_ring.tcl $layout $structures/hbt_pair.tcl $structures/hbt_mirror.tcl] 1 \
        {"hbt_pair 1: FAIL" "along the whole east side" "hbt_mirror 1: FAIL" "along the whole west side"}
}

case "guard ring fails two rings that touch" {
    set layout [planted pair_mirror_touch edit=abut gds=[gds hbt_pair] with=[gds hbt_mirror] cell=hbt_pair gap=0]
    expect_status [run_check guard_ring.tcl $layout $structures/hbt_pair.tcl $structures/hbt_mirror.tcl] 1 \
        {"hbt_pair 1: FAIL" "so a side is shared"}
}

case "guard ring fails a ring of the other tap type" {
    lassign [::felqo::check::run_script gds_rings.py gds [gds hbt_quad] rings hbt_quad:ntap:vss] status output
    expect {$status == 1} "status $status: $output"
    expect {[string first "no closed ntap loop" $output] >= 0} $output
}

case "guard ring fails a ring tied to another net" {
    lassign [::felqo::check::run_script gds_rings.py gds [gds hbt_quad] rings hbt_quad:ptap:a] status output
    expect {$status == 1} "status $status: $output"
    expect {[string first "tied to vss, not to its net a" $output] >= 0} $output
}

case "guard ring stops on a report line it cannot read" {
    refused {::felqo::check::parse_rings "ring hbt_quad 1 PASS fine\nsegmentation fault" {hbt_quad}} {} {"unparsed line"}
}

case "guard ring stops when a structure gets no verdict" {
    refused {::felqo::check::parse_rings "ring hbt_pair 1 PASS fine" {hbt_pair hbt_quad}} {} {"no verdict for hbt_quad"}
}
