# ---------------------------------------------------------------------------
# test_build.tcl
# make stops on bad input, naming the cell and the step
# ---------------------------------------------------------------------------

set scratch [file join $root build test_build]
file delete -force $scratch
file mkdir $scratch

# Run make in the project with extra arguments; return exit status and output.
proc ::test::make {args} {
    variable root
    set code [catch {exec make -C $root --no-print-directory {*}$args 2>@1} output]
    return [list $code $output]
}

proc ::test::make_fails {arguments fragments} {
    lassign [make {*}$arguments] code output
    expect {$code != 0} "make succeeded: $output"
    foreach fragment $fragments {
        expect {[string first $fragment $output] >= 0} "output lacks '$fragment': $output"
    }
}

case "a malformed description stops the netlist step" {
    make_fails [list BUILD=$scratch/a STRUCTURES_DIR=tests/cases $scratch/a/spice/pattern_count.spice] \
        {"felqo: pattern_count: netlist failed" "structure pattern_count: key pattern"}
}

case "a malformed description stops the layout step" {
    make_fails [list BUILD=$scratch/a STRUCTURES_DIR=tests/cases $scratch/a/gds/unknown_net.gds] \
        {"felqo: unknown_net: layout failed" "structure unknown_net: key members"}
}

case "a failed layout step prints the structure and key before Magic's lines" {
    lassign [make BUILD=$scratch/a STRUCTURES_DIR=tests/cases $scratch/a/gds/unknown_net.gds] code output
    expect {$code != 0} "make succeeded: $output"
    set lines [split $output \n]
    set first [lsearch -regexp $lines {^felqo: }]
    expect {$first >= 0} "no felqo line: $output"
    expect {[string match "felqo: layout: structure unknown_net: key members:*" [lindex $lines $first]]} \
        "first project line is '[lindex $lines $first]'"
    set magic [lsearch -regexp $lines {Loading|Scaled tech|Input style}]
    expect {$magic < 0 || $magic > $first} "Magic's start-up lines come first: $output"
}

case "a missing PCell library stops the pcell step" {
    make_fails [list BUILD=$scratch/b KLAYOUT_KIT=$scratch/nokit $scratch/b/kit/npn13g2_core.gds] \
        {"felqo: npn13G2_core: pcell failed" "SG13_dev not found"}
    expect {![file exists $scratch/b/kit/npn13g2_core.gds]} "a core was left behind"
}

case "a Magic without the kit's technology stops the layout step" {
    make_fails [list BUILD=$scratch/c MAGICRC=$scratch/nokit.magicrc $scratch/c/gds/hbt_pair.gds] \
        {"felqo: hbt_pair: layout failed" "ihp-sg13g2 technology"}
    expect {![file exists $scratch/c/gds/hbt_pair.gds]} "a GDS was left behind"
}

case "a step that writes nothing fails" {
    set code [catch {exec $root/lib/step.sh hbt_pair layout $scratch/d/none.gds $scratch/d/log -- true 2>@1} output]
    expect {$code != 0} "step passed"
    expect {[string first "felqo: hbt_pair: layout wrote no" $output] >= 0} "output: $output"
}

case "a step whose command fails fails" {
    set code [catch {exec $root/lib/step.sh hbt_pair layout $scratch/d/x.gds $scratch/d/log -- false 2>@1} output]
    expect {$code != 0} "step passed"
    expect {[string first "felqo: hbt_pair: layout failed" $output] >= 0} "output: $output"
}

case "make help names every phony target" {
    lassign [make help] code output
    expect {$code == 0} "make help failed: $output"
    regexp -line {^\.PHONY:(.*)$} [read_text [file join $root Makefile]] -> targets
    foreach target $targets {
        if {$target in {all help}} {
            continue
        }
        expect {[regexp "(^|\[ ,\])$target\[ ,.\]" $output]} "make help lacks $target"
    }
}
