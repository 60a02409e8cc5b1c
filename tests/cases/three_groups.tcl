# ---------------------------------------------------------------------------
# three_groups.tcl
# Three members in three groups, for centroid judgement cases
# ---------------------------------------------------------------------------

structure three_groups {
    device   npn13G2
    unit     {nx 1}
    nets     {ca cb cc b e vss}
    members  {
        A {units 2  c ca  b b  e e}
        B {units 2  c cb  b b  e e}
        C {units 2  c cc  b b  e e}
    }
    pattern  {{A B C} {C B A}}
    groups   {{A} {B} {C}}
    dummies  {rows 1 columns 1 tie vss}
    guard    {type ptap net vss}
}
