# ---------------------------------------------------------------------------
# mim_array.tcl
# Two by two MIM array, CA and CB crossed
# ---------------------------------------------------------------------------

structure mim_array {
    device   cap_cmim
    unit     {w 5.0 l 5.0}
    nets     {ca vss cb}
    members  {
        CA {units 2  t ca  b vss}
        CB {units 2  t cb  b vss}
    }
    pattern  {{CA CB} {CB CA}}
    groups   {{CA} {CB}}
    dummies  {rows 0 columns 0 tie vss}
    guard    {type ptap net vss}
}
