# ---------------------------------------------------------------------------
# hbt_quad_line.tcl
# Translinear loop quad, Q1 to Q4 in one line
# ---------------------------------------------------------------------------

# The four members stand in one column. A single row of them needs six top
# tracks (four collectors, two emitters), and hbt_unit has three.

structure hbt_quad_line {
    device   npn13G2
    unit     {nx 1}
    nets     {y a bd d1 d3 cn x vss}
    members  {
        Q1 {units 1  c d1  b y   e a}
        Q2 {units 1  c bd  b bd  e a}
        Q3 {units 1  c d3  b bd  e cn}
        Q4 {units 1  c x   b x   e cn}
    }
    pattern  {{Q1} {Q2} {Q3} {Q4}}
    groups   {{Q1 Q3} {Q2 Q4}}
    dummies  {rows 1 columns 1 tie vss}
    guard    {type ptap net vss}
}
