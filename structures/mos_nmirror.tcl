# ---------------------------------------------------------------------------
# mos_nmirror.tcl
# HV NMOS mirror, 1:2:4 in one finger row
# ---------------------------------------------------------------------------

structure mos_nmirror {
    device   sg13_hv_nmos
    unit     {w 4.0 l 1.0}
    nets     {g ob oc vss}
    members  {
        MA {units 1  d g   g g  s vss  b vss}
        MB {units 2  d ob  g g  s vss  b vss}
        MC {units 4  d oc  g g  s vss  b vss}
    }
    pattern  {{MC MB MC MA MC MB MC}}
    groups   {{MA} {MB} {MC}}
    dummies  {rows 0 columns 1 tie vss}
    guard    {type ptap net vss}
}
