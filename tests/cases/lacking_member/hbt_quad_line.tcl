# ---------------------------------------------------------------------------
# hbt_quad_line.tcl
# Line of four whose fourth unit is a second Q3
# ---------------------------------------------------------------------------

# A sound layout that lacks Q4, for the position reader of the matching
# bench. The file name must match the bench's own line description.

structure hbt_quad_line {
    device   npn13G2
    unit     {nx 1}
    nets     {y a bd d1 d3 cn vss}
    members  {
        Q1 {units 1  c d1  b y   e a}
        Q2 {units 1  c bd  b bd  e a}
        Q3 {units 2  c d3  b bd  e cn}
    }
    pattern  {{Q1} {Q2} {Q3} {Q3}}
    groups   {{Q1 Q3} {Q2}}
    dummies  {rows 1 columns 1 tie vss}
    guard    {type ptap net vss}
}
