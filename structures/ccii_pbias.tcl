# ---------------------------------------------------------------------------
# ccii_pbias.tcl
# Conveyor PMOS reference and B, X and Z sources
# ---------------------------------------------------------------------------

structure ccii_pbias {
    device   sg13_hv_pmos
    unit     {w 16.0 l 0.9}
    nets     {vdd pg b x z}
    members  {
        MP {units 1  d pg  g pg  s vdd  b vdd}
        MB {units 1  d b   g pg  s vdd  b vdd}
        MX {units 2  d x   g pg  s vdd  b vdd}
        MZ {units 2  d z   g pg  s vdd  b vdd}
    }
    pattern  {{MZ MX MP MB MX MZ}}
    groups   {{MP MB} {MX} {MZ}}
    dummies  {rows 0 columns 1 tie vdd}
    guard    {type ntap net vdd}
    exits    {x - b - a - c - z y pg n2 d1 d3 vdd vss ibias}
}
