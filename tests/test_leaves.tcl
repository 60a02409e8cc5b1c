# ---------------------------------------------------------------------------
# test_leaves.tcl
# Layers of the built leaves that the kit deck cannot see missing
# ---------------------------------------------------------------------------

# Rppd.c and Rppd.d start from EXTBlock, so a GDS without it passes the
# kit deck. The cover is measured here on the built rppd_pair instead.
proc ::test::extblock_cover {args} {
    variable root
    lassign [run_command $::env(PYTHON_EXE) [file join $root tests cases extblock_cover.py] \
        gds=[file join $root build gds rppd_pair.gds] cell=rppd_pair {*}$args] status output
    expect {$status == 0} "cover script failed: $output"
    expect {[regexp {^covered (\d+) of (\d+)$} [string trim $output] -> covered bars]} "unparsed: $output"
    return [list $covered $bars]
}

case "rppd_pair EXTBlock covers every rppd bar by 0.18 um" {
    lassign [extblock_cover] covered bars
    expect {$bars == 6} "$bars rppd bars found, the tiling has 6 units"
    expect {$covered == $bars} "$covered of $bars bars covered"
}

case "rppd_pair without EXTBlock covers no bar" {
    lassign [extblock_cover strip=1] covered bars
    expect {$bars == 6 && $covered == 0} "$covered of $bars bars covered with EXTBlock stripped"
}
