# ---------------------------------------------------------------------------
# felqo.tcl
# Felqo package: descriptions, plans, netlists, drawing
# ---------------------------------------------------------------------------

namespace eval ::felqo {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {structure leaf plan netlist draw block} {
    source [file join $::felqo::home $part.tcl]
}
foreach kind {hbt mos mim rppd} {
    set part [file join $::felqo::home leaf_$kind.tcl]
    if {[file exists $part]} {
        source $part
    }
}

package provide felqo 0.1
