# ---------------------------------------------------------------------------
# ccii.tcl
# Conveyor block: HBT array between its bias rows
# ---------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile <kit magicrc> cells/ccii.tcl
# with FELQO_CORE, FELQO_STRUCTURES, FELQO_MAG (folder), FELQO_GDS,
# FELQO_LEF and FELQO_REPORT set.

# PMOS sources on top and NMOS sinks below, so that A and C reach the
# array across one gap and B and X across the other, on runs of the same
# length.
set block ccii
set description {
    structures  {ccii_pbias ccii_hbt ccii_nbias}
    exits       {x - b - a - c - z y pg n2 d1 d3 vdd vss ibias}
    gap         2600
    routes      {vss vdd x z a b c pg n2}
    ports       {vdd vss y x z ibias}
}

proc felqo_fail {message} {
    puts stderr "felqo: $message"
    puts stderr ""
    flush stderr
    exit 1
}

set step setup
if {[catch {
    foreach variable {FELQO_CORE FELQO_STRUCTURES FELQO_MAG FELQO_GDS FELQO_LEF FELQO_REPORT} {
        if {![info exists ::env($variable)]} {
            error "$variable is not set"
        }
    }
    if {[catch {tech name} tech] || $tech ne "ihp-sg13g2"} {
        error "Magic has not loaded the ihp-sg13g2 technology"
    }
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib felqo.tcl]

    set step plan
    set plans [list]
    foreach structure [dict get $description structures] {
        set path [file join $::env(FELQO_STRUCTURES) $structure.tcl]
        if {![file exists $path]} {
            error "structure $structure: no description $path"
        }
        lappend plans [::felqo::plan [::felqo::load_description $path]]
    }

    set step place
    set placement [::felqo::block::place $block $description $plans]

    set step draw
    set mag [file normalize $::env(FELQO_MAG)]
    set gds [file normalize $::env(FELQO_GDS)]
    set lef [file normalize $::env(FELQO_LEF)]
    set report [file normalize $::env(FELQO_REPORT)]
    set core [file normalize $::env(FELQO_CORE)]
    file mkdir $mag [file dirname $gds] [file dirname $lef] [file dirname $report]
    random seed 1
    cd $mag
    foreach plan $plans {
        ::felqo::draw $plan [dict create core $core]
    }
    ::felqo::block::draw $placement

    set step write
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    writeall force {*}$cells
    load $block
    gds write $gds
    lef write $lef
    set file [open $report w]
    puts -nonewline $file [::felqo::block::report $placement]
    close $file
} message]} {
    if {[string match "block *" $message]} {
        felqo_fail $message
    }
    felqo_fail "block $block: $step: $message"
}
quit -noprompt
