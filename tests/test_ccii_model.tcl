# ---------------------------------------------------------------------------
# test_ccii_model.tcl
# Conveyor and oscillator expressions against hand results
# ---------------------------------------------------------------------------

source [file join $root lib ccii_model.tcl]

# 27 °C, Ic = 300 uA, model-card defaults
set ccii_point {
    temp 27  beta 700
    ic1  37.5e-6  ic2 37.5e-6  ic3 150e-6  ic4 75e-6  ic5 75e-6
    ga   20e-6    gb  2e-6     gc  80e-6   gx  4e-6   gz  4e-6
}

proc ::test::agrees {value hand {tolerance 1e-3}} {
    return [expr {abs($value / $hand - 1.0) <= $tolerance}]
}

# Rx by hand at 27 °C and beta 700, Q3 of four units and Q4 of two
proc ::test::hand_rx {ic1 ic2 ic3 ic4} {
    set thermal [expr {1.018 * 1.380649e-23 * 300.15 / 1.602176634e-19}]
    set drop4 [expr {$thermal / $ic4 + 28.52 / 2 + 108.0 / 2 / 700}]
    set drop3 [expr {2 * $thermal / $ic3 + 2 * 28.52 / 4 + 2 * 108.0 / 4 / 700}]
    set move_b [expr {2 * ($thermal / $ic1 + $thermal / $ic2) / 700}]
    return [expr {($drop4 + $drop3 + $move_b) / (1 + 2.0 / 700)}]
}

# ---------------------------------------------------------------------------
# Conveyor
# ---------------------------------------------------------------------------

case "ccii Vt and gm by hand" {
    set vt [expr {1.380649e-23 * (27 + 273.15) / 1.602176634e-19}]
    expect {abs($vt - 25.8649e-3) < 1e-7} "hand Vt $vt"
    expect {[agrees [::felqo::ccii::vt 27] $vt]} "Vt [::felqo::ccii::vt 27], hand $vt"

    set gm3 [expr {150e-6 / (1.018 * $vt)}]
    expect {abs($gm3 - 5.6968e-3) < 1e-7} "hand gm3 $gm3"
    expect {[agrees [::felqo::ccii::gm $ccii_point 3] $gm3]} "gm3 [::felqo::ccii::gm $ccii_point 3], hand $gm3"
}

case "ccii Rx at the test point by hand" {
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set gm1 [expr {37.5e-6 / (1.018 * $vt)}]
    set gm2 $gm1
    set gm3 [expr {150e-6 / (1.018 * $vt)}]
    set gm4 [expr {75e-6 / (1.018 * $vt)}]

    set drop4 [expr {1 / $gm4 + 28.52 / 2 + 108.0 / 2 / 700}]
    set drop3 [expr {2 / $gm3 + 2 * 28.52 / 4 + 2 * 108.0 / 4 / 700}]
    set move_b [expr {2 * (1 / $gm1 + 1 / $gm2) / 700}]
    expect {abs($drop4 - 365.41) < 0.01} "hand Q4 drop $drop4"
    expect {abs($drop3 - 365.41) < 0.01} "hand Q3 drop $drop3"
    expect {abs($move_b - 4.012) < 0.001} "hand B move $move_b"
    set hand [expr {($drop4 + $drop3 + $move_b) / (1 + 2.0 / 700)}]

    set rx [::felqo::ccii::rx $ccii_point]
    expect {[agrees $rx $hand]} "Rx $rx, hand $hand"
    expect {abs($rx - 732.7) < 0.5} "Rx $rx, not about 732.7 ohm"
}

case "ccii Rx tolerance catches a factor of two" {
    set rx [::felqo::ccii::rx $ccii_point]

    set doubled $ccii_point
    foreach key {ic1 ic2 ic3 ic4 ic5} {
        dict set doubled $key [expr {2 * [dict get $ccii_point $key]}]
    }
    set ratio [expr {[::felqo::ccii::rx $doubled] / $rx}]
    expect {$ratio > 0.5 && $ratio < 0.55} "Rx at twice Ic is $ratio of Rx"

    # 1/gm3 in place of 2/gm3
    set typo [expr {[hand_rx 37.5e-6 37.5e-6 150e-6 75e-6] - 175.537 / (1 + 2.0 / 700)}]
    expect {abs($typo / $rx - 1) > 0.1} "a 2/gm3 typo moves Rx only to $typo"
}

case "ccii Rx follows a swapped Q3 and Q4 split" {
    set swapped [dict merge $ccii_point {ic3 75e-6 ic4 150e-6}]
    set hand_plan [hand_rx 37.5e-6 37.5e-6 150e-6 75e-6]
    set hand_swapped [hand_rx 37.5e-6 37.5e-6 75e-6 150e-6]
    set rx_plan [::felqo::ccii::rx $ccii_point]
    set rx_swapped [::felqo::ccii::rx $swapped]
    expect {[agrees $rx_plan $hand_plan]} "Rx $rx_plan, hand $hand_plan"
    expect {[agrees $rx_swapped $hand_swapped]} "swapped Rx $rx_swapped, hand $hand_swapped"
    expect {abs($rx_swapped / $rx_plan - 1) > 0.05} "swapped Rx $rx_swapped against $rx_plan"
}

case "ccii alpha, gain, Ry and Rz by hand" {
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set gm1 [expr {37.5e-6 / (1.018 * $vt)}]
    set gm2 $gm1
    set gm3 [expr {150e-6 / (1.018 * $vt)}]
    set gm4 [expr {75e-6 / (1.018 * $vt)}]

    set alpha [::felqo::ccii::alpha $ccii_point]
    expect {[agrees $alpha [expr {700.0 / 702}]]} "alpha $alpha"

    set loss_a [expr {(20e-6 + 2e-6) / $gm1}]
    set loss_b [expr {2e-6 / $gm2}]
    set loss_c [expr {(80e-6 + 2 * 4e-6) / $gm3}]
    set loss_x [expr {4e-6 / $gm4}]
    set hand [expr {1 - $loss_a - $loss_b - $loss_c - $loss_x}]
    expect {abs($hand - 0.96630) < 1e-5} "hand gain $hand"
    set gain [::felqo::ccii::gain $ccii_point]
    expect {[agrees $gain $hand]} "gain $gain, hand $hand"

    set hand [expr {700 * (1 / $gm1 + 1 / (20e-6 + 2e-6))}]
    set ry [::felqo::ccii::ry $ccii_point]
    expect {[agrees $ry $hand]} "Ry $ry, hand $hand"

    set hand [expr {1 / (4e-6 + 75e-6 / 189)}]
    set rz [::felqo::ccii::rz $ccii_point]
    expect {[agrees $rz $hand]} "Rz $rz, hand $hand"
}

# The PMOS reference follows B, so its feed conductance gr raises the B
# source by gr and the X source by 2 gr: each source loss shrinks by that.
case "ccii gain and Ry with the reference feed conductance by hand" {
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set gm1 [expr {37.5e-6 / (1.018 * $vt)}]
    set gm3 [expr {150e-6 / (1.018 * $vt)}]
    set gm4 [expr {75e-6 / (1.018 * $vt)}]
    set point [dict replace $ccii_point gr 1e-6]

    set b [expr {2e-6 - 1e-6}]
    set x [expr {4e-6 - 2e-6}]
    set hand [expr {1 - (20e-6 + $b) / $gm1 - $b / $gm1 - (80e-6 + 2 * $x) / $gm3 - $x / $gm4}]
    set gain [::felqo::ccii::gain $point]
    expect {[agrees $gain $hand 1e-5]} "gain $gain, hand $hand"
    expect {$gain > [::felqo::ccii::gain $ccii_point]} "gr did not raise the gain"

    set hand [expr {700 * (1 / $gm1 + 1 / (20e-6 + 2e-6 - 1e-6))}]
    set ry [::felqo::ccii::ry $point]
    expect {[agrees $ry $hand]} "Ry $ry, hand $hand"
}

case "ccii refuses a feed conductance that cancels the A load" {
    refused {::felqo::ccii::ry [dict replace $ccii_point gr 22e-6]} {FELQO CCII gr} {gr}
    refused {::felqo::ccii::gain [dict replace $ccii_point gr -1e-6]} {FELQO CCII gr} {gr -1e-6}
}

# ---------------------------------------------------------------------------
# Oscillator
# ---------------------------------------------------------------------------

case "ccii f0 of the reference example" {
    set hand [expr {1 / (2 * 3.14159265358979 * 0.3e-12 * 600)}]
    expect {abs($hand - 884.19e6) < 0.01e6} "hand f0 $hand"
    set f0 [::felqo::ccii::f0 0.3e-12 0.3e-12 600 600]
    expect {[agrees $f0 $hand]} "f0 $f0, hand $hand"
}

case "ccii growth only with R2 below R4" {
    foreach {r2 grows} {500 1 600 0 700 0} {
        set result [::felqo::ccii::oscillates $r2 600]
        expect {$result == $grows} "oscillates $r2 600 gives $result"
    }
}

case "ccii characteristic coefficients by hand" {
    lassign [::felqo::ccii::characteristic 0.3e-12 0.6e-12 500 600 400] a2 a1 a0
    expect {[agrees $a2 1.8e-25]} "a2 $a2"
    expect {[agrees $a1 [expr {0.6e-12 * (1 / 600.0 - 1 / 500.0)}]]} "a1 $a1"
    expect {[agrees $a1 -2.0e-16]} "a1 $a1"
    expect {[agrees $a0 [expr {1 / 240000.0}]]} "a0 $a0"
}

case "ccii amplitude ratio" {
    set equal [::felqo::ccii::amplitude_ratio 0.3e-12 0.3e-12 600 600]
    expect {[agrees $equal 1.0]} "ratio $equal at equal parts"
    set scaled [::felqo::ccii::amplitude_ratio 0.6e-12 0.3e-12 1200 600]
    expect {[agrees $scaled 1.0]} "ratio $scaled at C1/C5 = 2 and R4/Rx3 = 2"
    set uneven [::felqo::ccii::amplitude_ratio 0.6e-12 0.3e-12 600 600]
    expect {[agrees $uneven [expr {sqrt(2)}]]} "ratio $uneven at C1/C5 = 2"
}

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

case "ccii refuses a missing key" {
    refused {::felqo::ccii::rx [dict remove $ccii_point ic3]} {FELQO CCII ic3} {ic3 missing}
}

case "ccii refuses a garbled value" {
    refused {::felqo::ccii::rx [dict replace $ccii_point beta abc]} {FELQO CCII beta} {beta abc}
}

case "ccii refuses a zero current" {
    refused {::felqo::ccii::gm [dict replace $ccii_point ic2 0] 2} {FELQO CCII ic2} {ic2}
}

case "ccii refuses a negative conductance" {
    refused {::felqo::ccii::gain [dict replace $ccii_point gx -1e-6]} {FELQO CCII gx} {gx -1e-6}
}

case "ccii refuses a temperature below absolute zero" {
    refused {::felqo::ccii::vt -300} {FELQO CCII temp} {temp -300}
}

case "ccii refuses a non-positive oscillator part" {
    refused {::felqo::ccii::f0 0.3e-12 0.3e-12 0 600} {FELQO CCII r4} {r4}
    refused {::felqo::ccii::characteristic 0.3e-12 0.3e-12 500 600 -1} {FELQO CCII rx3} {rx3}
}

case "ccii unit resistances at each HBT corner" {
    foreach {corner re rb} {typ 28.52 108.0 wcs 36.2204 120.96 bcs 20.8196 95.04} {
        set got [::felqo::ccii::resistances $corner]
        expect {abs([dict get $got re] - $re) < 1e-3} "$corner re [dict get $got re], not $re"
        expect {abs([dict get $got rb] - $rb) < 1e-3} "$corner rb [dict get $got rb], not $rb"
    }
    refused {::felqo::ccii::resistances nokit} {FELQO CCII hbt} {nokit}
}
