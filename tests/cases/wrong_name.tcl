# ---------------------------------------------------------------------------
# wrong_name.tcl
# Refused description file: describes another name
# ---------------------------------------------------------------------------

structure other_name {
    device   npn13G2
    unit     {nx 1}
    nets     {c b e vss}
    members  {A {units 1  c c  b b  e e}}
    pattern  {{A}}
    groups   {}
    dummies  {rows 1 columns 1 tie vss}
    guard    {type ptap net vss}
}
