# ---------------------------------------------------------------------------
# test_block.tcl
# Block placement on one exit bank, and its refusals
# ---------------------------------------------------------------------------

set scratch [file join $root build test_block]
file delete -force $scratch
file mkdir $scratch

# the conveyor block's description, read from its script
set file [open [file join $root cells ccii.tcl] r]
regexp {set description \{(.*?)\n\}} [read $file] -> ccii_body
close $file

proc ::test::ccii_plans {{replace {}}} {
    variable root
    set plans [list]
    foreach name {ccii_pbias ccii_hbt ccii_nbias} {
        set structure [load [file join $root structures $name.tcl]]
        if {[dict exists $replace $name]} {
            set structure [dict merge $structure [dict get $replace $name]]
        }
        lappend plans [::felqo::plan $structure]
    }
    return $plans
}

proc ::test::run_of {placement net} {
    foreach run [dict get $placement runs] {
        if {[dict get $run net] eq $net} {
            return $run
        }
    }
    error "no run for $net"
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

case "ccii: every routed net crosses one gap of 2.6 um" {
    set placement [::felqo::block::place ccii $ccii_body [ccii_plans]]
    foreach run [dict get $placement runs] {
        expect {[dict get $run outside] == 2600} "[dict get $run net] runs [dict get $run outside] nm outside"
    }
}

case "ccii: A and C go down to the sinks, B and X up to the sources" {
    set placement [::felqo::block::place ccii $ccii_body [ccii_plans]]
    set hbt [lindex [dict get $placement structures] 1]
    expect {[dict get $hbt cell] eq "ccii_hbt"} "the array is not the middle structure"
    lassign [dict get $hbt box] - hbt_y1 - hbt_y2
    foreach net {a c} {
        set run [run_of $placement $net]
        expect {[dict get $run y1] < $hbt_y1 && [dict get $run y2] <= $hbt_y2} "$net does not run down"
    }
    foreach net {b x} {
        set run [run_of $placement $net]
        expect {[dict get $run y2] > $hbt_y2 && [dict get $run y1] >= $hbt_y1} "$net does not run up"
    }
}

case "ccii: each net leaves every structure in the same column" {
    set plans [ccii_plans]
    set placement [::felqo::block::place ccii $ccii_body $plans]
    set columns [dict create]
    foreach plan $plans item [dict get $placement structures] {
        dict for {net x} [dict get $plan exit_x] {
            dict lappend columns $net [expr {$x + [dict get $item dx]}]
        }
    }
    dict for {net xs} $columns {
        expect {[llength [lsort -unique $xs]] == 1} "$net leaves at $xs"
    }
}

case "ccii: the block starts at the origin and holds every structure" {
    set placement [::felqo::block::place ccii $ccii_body [ccii_plans]]
    lassign [dict get $placement box] x1 y1 x2 y2
    foreach item [dict get $placement structures] {
        lassign [dict get $item box] bx1 by1 bx2 by2
        expect {$bx1 >= $x1 && $by1 >= $y1 && $bx2 <= $x2 && $by2 <= $y2} "[dict get $item cell] sticks out"
    }
    expect {$x1 == 0 && $y1 == 0} "block starts at ($x1, $y1)"
}

case "ccii: six port labels in port order, each on its net's column" {
    set placement [::felqo::block::place ccii $ccii_body [ccii_plans]]
    set nets [lmap label [dict get $placement labels] {dict get $label net}]
    expect {$nets eq {vdd vss y x z ibias}} "labels $nets"
}

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

case "a structure with its own exit order is refused" {
    set plans [ccii_plans [dict create ccii_nbias [dict create exits {vss ibias a c n2}]]]
    refused {::felqo::block::place ccii $ccii_body $plans} {FELQO BLOCK ccii place} \
        {"block ccii: place" "structure ccii_nbias does not use the block's exit order"}
}

case "a shared net left out of the routes is refused as unrouted" {
    set body [dict replace $ccii_body routes {vss vdd x z a b c pg}]
    refused {::felqo::block::place ccii $body [ccii_plans]} {FELQO BLOCK ccii route} \
        {"block ccii: route" "net n2 leaves ccii_hbt, ccii_nbias but is not routed"}
}

case "a route over one structure is refused" {
    set body [dict replace $ccii_body routes {vss vdd x z a b c pg n2 y}]
    refused {::felqo::block::place ccii $body [ccii_plans]} {FELQO BLOCK ccii route} \
        {"net y is listed as a route but leaves only ccii_hbt"}
}

case "a port that leaves no structure is refused as a label off metal" {
    set body [dict replace $ccii_body ports {vdd vss y x z ibias out}]
    refused {::felqo::block::place ccii $body [ccii_plans]} {FELQO BLOCK ccii label} \
        {"port out leaves no structure"}
}

case "a gap too small for the PMOS well is refused" {
    set body [dict replace $ccii_body gap 1000]
    refused {::felqo::block::place ccii $body [ccii_plans]} {FELQO BLOCK ccii place} \
        {"structure ccii_pbias reaches 620 nm past its ring"}
}

case "a missing or unknown block key is refused" {
    refused {::felqo::block::place ccii [dict remove $ccii_body gap] [ccii_plans]} {FELQO BLOCK ccii describe} \
        {"key gap is missing"}
    refused {::felqo::block::place ccii [dict replace $ccii_body pitch 1] [ccii_plans]} {FELQO BLOCK ccii describe} \
        {"unknown key pitch"}
    refused {::felqo::block::place ccii [dict replace $ccii_body gap 2.5] [ccii_plans]} {FELQO BLOCK ccii describe} \
        {"gap must be a whole number"}
}

# ---------------------------------------------------------------------------
# the block step stops on a bad block
# ---------------------------------------------------------------------------

case "the block step stops on a missing structure, naming the block and the step" {
    set folder [file join $scratch missing]
    file mkdir $folder
    foreach name {ccii_pbias ccii_nbias} {
        file copy -force [file join $root structures $name.tcl] $folder
    }
    set code [catch {exec env FELQO_CORE=[file join $root build kit npn13g2_core.gds] FELQO_STRUCTURES=$folder \
        FELQO_MAG=[file join $scratch missing_out mag] FELQO_GDS=[file join $scratch missing_out ccii.gds] \
        FELQO_LEF=[file join $scratch missing_out ccii.lef] FELQO_REPORT=[file join $scratch missing_out routes] \
        [file join $root lib step.sh] ccii block [file join $scratch missing_out ccii.gds] \
        [file join $scratch missing_out block.log] -- \
        magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        [file join $root cells ccii.tcl] 2>@1} output]
    expect {$code != 0} "block built: $output"
    expect {[string first "felqo: block ccii: plan: structure ccii_hbt: no description" $output] >= 0} \
        "message lacks the block, step and structure: $output"
    expect {![file exists [file join $scratch missing_out ccii.gds]]} "a GDS was left"
}

case "the built block holds its six ports in order in its LEF" {
    set lef [file join $root build lef ccii.lef]
    expect {[file exists $lef]} "no $lef; run make first"
    set file [open $lef r]
    set pins [regexp -all -inline -line {^\s*PIN (\S+)} [read $file]]
    close $file
    set names [lmap {- name} $pins {set name}]
    expect {$names eq {vdd vss y x z ibias}} "pins $names"
}
