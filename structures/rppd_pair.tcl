# ---------------------------------------------------------------------------
# rppd_pair.tcl
# Matched rppd pair, RA RB RB RA between dummy bars
# ---------------------------------------------------------------------------

structure rppd_pair {
    device   rppd
    unit     {w 1.0 l 4.0}
    nets     {a1 a2 b1 b2 vss}
    members  {
        RA {units 2  p a1  n a2}
        RB {units 2  p b1  n b2}
    }
    pattern  {{RA RB RB RA}}
    groups   {{RA} {RB}}
    dummies  {rows 0 columns 1 tie vss}
    guard    {type ptap net vss}
}
