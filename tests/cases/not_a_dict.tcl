# ---------------------------------------------------------------------------
# not_a_dict.tcl
# Refused description: odd number of words
# ---------------------------------------------------------------------------

structure not_a_dict {
    device npn13G2 unit
}
