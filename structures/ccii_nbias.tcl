# ---------------------------------------------------------------------------
# ccii_nbias.tcl
# Conveyor NMOS input, sinks and PMOS feed in one row
# ---------------------------------------------------------------------------

structure ccii_nbias {
    device   sg13_hv_nmos
    unit     {w 8.0 l 1.0}
    nets     {vss ibias a c n2}
    members  {
        MR1 {units 1  d ibias  g ibias  s vss  b vss}
        MA  {units 2  d a      g ibias  s vss  b vss}
        MC  {units 8  d c      g ibias  s vss  b vss}
        MR2 {units 1  d n2     g ibias  s vss  b vss}
    }
    pattern  {{MC MC MA MC MC MR1 MR2 MC MC MA MC MC}}
    groups   {{MR1 MR2} {MA} {MC}}
    dummies  {rows 0 columns 1 tie vss}
    guard    {type ptap net vss}
    exits    {x - b - a - c - z y pg n2 d1 d3 vdd vss ibias}
}
