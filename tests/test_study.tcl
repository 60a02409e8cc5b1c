# ---------------------------------------------------------------------------
# test_study.tcl
# Deck runner, and study figures against hand results
# ---------------------------------------------------------------------------

set scratch [file join $root build test_study]
file delete -force $scratch

proc ::test::run_deck {name} {
    variable root
    set folder [file join $root build test_study $name]
    set code [catch {exec $root/benches/run_deck.sh [file join $root tests cases $name.sp] $folder 2>@1} output]
    return [list $code $output $folder]
}

case "deck runner reads a good deck" {
    lassign [run_deck deck_good] code output folder
    expect {$code == 0} "runner failed: $output"
    set current [dict get [figures $folder/figures] current_ma]
    expect {abs($current - 1.0) < 1e-6} "current_ma = $current, not 1"
}

case "deck runner lets the rppd message of gmin stepping through" {
    lassign [run_deck deck_rppd_body] code output folder
    expect {$code == 0} "runner failed: $output"
    set current [dict get [figures $folder/figures] current_ma]
    expect {$current > 0.5 && $current < 2.0} "current_ma = $current, not 1.5 V over about 1.5 kohm"
}

foreach {name fragment} {
    deck_warning      "jmax"
    deck_no_figure    "no figures"
    deck_empty_figure "unparsed figure"
    deck_garbled      "not a valid resistor"
} {
    case "deck runner refuses $name" {
        lassign [run_deck $name] code output folder
        expect {$code != 0} "runner passed"
        expect {![file exists $folder/figures]} "figures written"
        expect {[string first $fragment $output] >= 0} "output lacks '$fragment': $output"
    }
}

# The plan's loop offset is -Vt ln 2; base currents and emitter resistance add
# a little, so the simulated figure must lie within 25% of the hand figure.
case "ccii_offset study agrees with -Vt ln 2" {
    set figures [figures [file join $root build study ccii_offset figures]]
    set ratio [expr {[dict get $figures offset_plan_mv] / [dict get $figures hand_plan_mv]}]
    expect {$ratio > 0.8 && $ratio < 1.25} "plan offset is $ratio times the hand figure"
    expect {abs([dict get $figures offset_equal_mv]) < 1.0} "equal-density offset [dict get $figures offset_equal_mv] mV"
}
