# ---------------------------------------------------------------------------
# test_gradient.tcl
# Quad gradient bench and its position reader
# ---------------------------------------------------------------------------

set scratch [file join $root build test_gradient]
file delete -force $scratch
file mkdir $scratch

# the Makefile's defaults, for a run outside make
foreach {name value} {PDK_ROOT /opt/pdk PYTHON_EXE python3} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        set ::env($name) $value
    }
}
set ::env(PDK) ihp-sg13g2

set quad_gds [file join $root build gds hbt_quad.gds]

# Build one description into scratch/LABEL/gds with the Makefile's layout step.
proc ::test::build_layout {label description} {
    variable root
    set scratch [file join $root build test_gradient $label]
    set name [file rootname [file tail $description]]
    set gds [file join $scratch gds $name.gds]
    exec $root/lib/step.sh $name layout $gds [file join $scratch log $name.layout.log] -- \
        env FELQO_DESCRIPTION=$description FELQO_CORE=[file join $root build kit npn13g2_core.gds] \
        FELQO_MAG=[file join $scratch mag $name] FELQO_GDS=$gds FELQO_LEF=[file join $scratch lef $name.lef] \
        magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        [file join $root lib layout.tcl] 2>@1
    return $gds
}

proc ::test::offsets {quad line output} {
    variable root
    set code [catch {exec tclsh $root/benches/matching/offsets.tcl $quad $line $output 2>@1} message]
    return [list $code $message]
}

proc ::test::offsets_fail {quad line fragments} {
    variable root
    set output [file join $root build test_gradient refused.inc]
    lassign [offsets $quad $line $output] code message
    expect {$code != 0} "offsets.tcl passed"
    expect {![file exists $output]} "an include was written"
    foreach fragment $fragments {
        expect {[string first $fragment $message] >= 0} "output lacks '$fragment': $message"
    }
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

set line_gds [build_layout line [file join $root benches matching hbt_quad_line.tcl]]
set bench [file join $scratch bench]
set bench_code [catch {exec $root/benches/matching/run.sh $bench $quad_gds $line_gds 2>@1} bench_output]

case "quad gradient bench runs" {
    expect {$bench_code == 0} "run.sh failed: $bench_output"
    set include [file join $bench unit_positions.inc]
    set file [open $include r]
    set text [read $file]
    close $file
    foreach prefix {quad line} {
        foreach member {q1 q2 q3 q4} {
            foreach axis {x y} {
                expect {[regexp -line "^\\.param\\s.*\\m${prefix}_${member}_$axis\\s+=\\s+-?\[0-9.\]+" $text]} \
                    "$include lacks ${prefix}_${member}_$axis"
            }
        }
    }
}

# The line holds its units in a column, so the gradient along that line gives
# 0.01 Vbe ((p2 - p1) + (p4 - p3)) / 100 um, and across it nothing. The base
# currents give the loop a small offset of its own, so the gradient-only part
# is compared with the hand figure.
case "line offset agrees with the hand figure" {
    set figures [figures [file join $bench figures]]
    set hand_x [dict get $figures line_hand_x_mv]
    set hand_y [dict get $figures line_hand_y_mv]
    if {abs($hand_x) >= abs($hand_y)} {
        set along x
        set across y
    } else {
        set along y
        set across x
    }
    set hand [dict get $figures line_hand_${along}_mv]
    set simulated [dict get $figures line_gradient_${along}_mv]
    expect {abs($hand) > 0.5} "line hand figure along $along is only $hand mV"
    set ratio [expr {$simulated / $hand}]
    expect {abs($ratio - 1) < 0.02} "line offset along $along is $ratio times the hand figure"
    set residue [dict get $figures line_gradient_${across}_mv]
    expect {abs($residue) < 0.02 * abs($hand)} "line offset across it is $residue mV"
}

case "quad cancels the gradient" {
    set figures [figures [file join $bench figures]]
    set quad [dict get $figures quad_magnitude_mv]
    set line [dict get $figures line_magnitude_mv]
    foreach axis {x y} {
        set part [dict get $figures quad_gradient_${axis}_mv]
        expect {abs($part) < 0.01 * $line} "quad offset along $axis is $part mV, line magnitude $line mV"
    }
    expect {$quad < 0.01 * $line} "quad magnitude $quad mV, line $line mV"
}

# ---------------------------------------------------------------------------
# Position reader
# ---------------------------------------------------------------------------

case "offsets.tcl refuses a missing GDS" {
    set missing [file join $scratch none hbt_quad.gds]
    offsets_fail $missing $line_gds [list "offsets: quad: no GDS at $missing"]
}

case "offsets.tcl refuses a garbled GDS" {
    set garbled [garbled_file [file join $scratch garbled hbt_quad_line.gds] "hbt_quad_line, not a stream file"]
    offsets_fail $quad_gds $garbled {"offsets: line:" "gds_units"}
}

# A line whose fourth unit is a second Q3: the layout is sound but lacks Q4.
case "offsets.tcl refuses a layout that lacks a member" {
    set description [file join $root tests cases lacking_member hbt_quad_line.tcl]
    set lacking [build_layout lacking $description]
    offsets_fail $quad_gds $lacking {"offsets: line:" "Q3 has 2" "Q4 has 0"}
}
