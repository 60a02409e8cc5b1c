# ---------------------------------------------------------------------------
# tie_not_ring.tcl
# Refused description: dummies tied off the ring net
# ---------------------------------------------------------------------------

structure tie_not_ring {
    device   npn13G2
    unit     {nx 1}
    nets     {c1 c2 b e vss}
    members  {
        A {units 2  c c1  b b  e e}
        B {units 2  c c2  b b  e e}
    }
    pattern  {{A B} {B A}}
    groups   {{A} {B}}
    dummies  {rows 1 columns 1 tie e}
    guard    {type ptap net vss}
}
