# ---------------------------------------------------------------------------
# mos_pmirror.tcl
# HV PMOS mirror, 1:1:2 in one finger row
# ---------------------------------------------------------------------------

structure mos_pmirror {
    device   sg13_hv_pmos
    unit     {w 4.0 l 1.0}
    nets     {g oa ob vdd}
    members  {
        MA {units 1  d g   g g  s vdd  b vdd}
        MB {units 1  d oa  g g  s vdd  b vdd}
        MC {units 2  d ob  g g  s vdd  b vdd}
    }
    pattern  {{MC MA MB MC}}
    groups   {{MA MB} {MC}}
    dummies  {rows 0 columns 1 tie vdd}
    guard    {type ntap net vdd}
}
