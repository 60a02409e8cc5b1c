# ---------------------------------------------------------------------------
# tracks_five.tcl
# Row with four top-band nets besides the tie, in a fifth slot
# ---------------------------------------------------------------------------

structure tracks_five {
    device   npn13G2
    unit     {nx 1}
    nets     {c1 c2 e1 e2 b vss}
    members  {
        A {units 1  c c1  b b  e e1}
        B {units 1  c c2  b b  e e2}
    }
    pattern  {{A B}}
    groups   {}
    dummies  {rows 1 columns 1 tie vss}
    guard    {type ptap net vss}
}
