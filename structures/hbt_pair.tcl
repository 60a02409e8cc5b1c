# ---------------------------------------------------------------------------
# hbt_pair.tcl
# Emitter-coupled pair of two matched units
# ---------------------------------------------------------------------------

# A 1x2 row has no common centroid; the pair is matched by mirror
# symmetry and by the dummy ring, so no groups are given.

structure hbt_pair {
    device   npn13G2
    unit     {nx 1}
    nets     {c1 c2 b1 b2 e vss}
    members  {
        P1 {units 1  c c1  b b1  e e}
        P2 {units 1  c c2  b b2  e e}
    }
    pattern  {{P1 P2}}
    groups   {}
    dummies  {rows 1 columns 1 tie vss}
    guard    {type ptap net vss}
}
