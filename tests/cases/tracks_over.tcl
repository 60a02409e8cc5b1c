# ---------------------------------------------------------------------------
# tracks_over.tcl
# Refused plan: a row with five top-band nets besides the tie
# ---------------------------------------------------------------------------

structure tracks_over {
    device   npn13G2
    unit     {nx 1}
    nets     {c1 c2 c3 e1 e2 b vss}
    members  {
        A {units 1  c c1  b b  e e1}
        B {units 1  c c2  b b  e e2}
        C {units 1  c c3  b b  e e1}
    }
    pattern  {{A B C}}
    groups   {}
    dummies  {rows 1 columns 1 tie vss}
    guard    {type ptap net vss}
}
