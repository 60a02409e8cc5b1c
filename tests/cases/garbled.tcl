# ---------------------------------------------------------------------------
# garbled.tcl
# Refused description: unbalanced braces
# ---------------------------------------------------------------------------

structure garbled {
    device   npn13G2
    unit     {nx 1
    nets     {c b e vss}
