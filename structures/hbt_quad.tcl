# ---------------------------------------------------------------------------
# hbt_quad.tcl
# Translinear loop quad, Q1 to Q4 in a cross
# ---------------------------------------------------------------------------

structure hbt_quad {
    device   npn13G2
    unit     {nx 1}
    nets     {y a bd d1 d3 cn x vss}
    members  {
        Q1 {units 1  c d1  b y   e a}
        Q2 {units 1  c bd  b bd  e a}
        Q3 {units 1  c d3  b bd  e cn}
        Q4 {units 1  c x   b x   e cn}
    }
    pattern  {{Q1 Q2} {Q4 Q3}}
    groups   {{Q1 Q3} {Q2 Q4}}
    dummies  {rows 1 columns 1 tie vss}
    guard    {type ptap net vss}
}
