# ---------------------------------------------------------------------------
# tracks_full.tcl
# Row with three top-band nets besides the tie: the most a unit holds
# ---------------------------------------------------------------------------

structure tracks_full {
    device   npn13G2
    unit     {nx 1}
    nets     {c1 c2 e b vss}
    members  {
        A {units 1  c c1  b b  e e}
        B {units 1  c c2  b b  e e}
    }
    pattern  {{A B}}
    groups   {}
    dummies  {rows 1 columns 1 tie vss}
    guard    {type ptap net vss}
}
