# ---------------------------------------------------------------------------
# layout.tcl
# Magic batch script: one structure to .mag and GDS
# ---------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile <kit magicrc> lib/layout.tcl
# with FELQO_DESCRIPTION, FELQO_CORE, FELQO_MAG (folder), FELQO_GDS and
# FELQO_LEF set.

proc felqo_fail {message} {
    puts stderr "felqo: layout: $message"
    flush stderr
    exit 1
}

if {[catch {
    foreach variable {FELQO_DESCRIPTION FELQO_CORE FELQO_MAG FELQO_GDS FELQO_LEF} {
        if {![info exists ::env($variable)]} {
            error "$variable is not set"
        }
    }
    if {[catch {tech name} tech] || $tech ne "ihp-sg13g2"} {
        error "Magic has not loaded the ihp-sg13g2 technology"
    }
    source [file join [file dirname [file normalize [info script]]] felqo.tcl]
    set structure [::felqo::load_description $::env(FELQO_DESCRIPTION)]
    set plan [::felqo::plan $structure]
    set name [dict get $plan name]
    set core [file normalize $::env(FELQO_CORE)]
    set gds [file normalize $::env(FELQO_GDS)]
    set mag [file normalize $::env(FELQO_MAG)]
    set lef [file normalize $::env(FELQO_LEF)]
    file mkdir $mag [file dirname $gds] [file dirname $lef]

    # repeatable cut placement in the GDS
    random seed 1
    cd $mag
    ::felqo::draw $plan [dict create core $core]
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    writeall force {*}$cells
    load $name
    gds write $gds
    lef write $lef
} message]} {
    felqo_fail "[expr {[info exists name] ? "$name: " : ""}]$message"
}
quit -noprompt
