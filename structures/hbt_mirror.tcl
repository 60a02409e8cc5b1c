# ---------------------------------------------------------------------------
# hbt_mirror.tcl
# Conveyor X-to-Z mirror, Q4 Q5 Q5 Q4
# ---------------------------------------------------------------------------

structure hbt_mirror {
    device   npn13G2
    unit     {nx 1}
    nets     {x z c vss}
    members  {
        Q4 {units 2  c x  b x  e c}
        Q5 {units 2  c z  b x  e c}
    }
    pattern  {{Q4 Q5 Q5 Q4}}
    groups   {{Q4} {Q5}}
    dummies  {rows 1 columns 1 tie vss}
    guard    {type ptap net vss}
}
