# ---------------------------------------------------------------------------
# pkgIndex.tcl
# Package index of felqo
# ---------------------------------------------------------------------------

package ifneeded felqo 0.1 [list source [file join $dir felqo.tcl]]
