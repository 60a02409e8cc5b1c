# ---------------------------------------------------------------------------
# netlist_main.tcl
# tclsh entry: one structure to its LVS SPICE
# ---------------------------------------------------------------------------
#
# tclsh lib/netlist_main.tcl structures/NAME.tcl build/spice/NAME.spice

source [file join [file dirname [file normalize [info script]]] felqo.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh lib/netlist_main.tcl DESCRIPTION OUTPUT"
    exit 2
}
lassign $argv description output
if {[catch {
    set plan [::felqo::plan [::felqo::load_description $description]]
    set text [::felqo::netlist $plan $description]
    file mkdir [file dirname $output]
    set file [open $output.tmp w]
    puts -nonewline $file $text
    close $file
    file rename -force $output.tmp $output
} message]} {
    puts stderr "felqo: netlist: [file rootname [file tail $description]]: $message"
    exit 1
}
