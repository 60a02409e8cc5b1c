# ---------------------------------------------------------------------------
# ccii_hbt.tcl
# Conveyor HBT array: loop, output mirror, diodes, QR
# ---------------------------------------------------------------------------

# Q3, Q4, Q5 and D3 each have their centroid at the array centre, and Q1
# and Q2 sit side by side on the middle row, about the same centre. The
# mirror halves by turning Q4_2 and Q5_2 (bottom row) into dummies.

structure ccii_hbt {
    device   npn13G2
    unit     {nx 1}
    nets     {vdd vss y x z a b c d1 d3 pg n2}
    members  {
        Q1 {units 1  c d1   b y    e a}
        D1 {units 1  c vdd  b vdd  e d1}
        Q2 {units 1  c b    b b    e a}
        Q3 {units 4  c d3   b b    e c}
        D3 {units 4  c vdd  b vdd  e d3}
        Q4 {units 2  c x    b x    e c}
        Q5 {units 2  c z    b x    e c}
        QR {units 1  c pg   b b    e n2}
    }
    pattern  {
        {Q3 Q4 Q5 Q3}
        {D3 D1 -  D3}
        {-  Q1 Q2 - }
        {D3 -  QR D3}
        {Q3 Q5 Q4 Q3}
    }
    groups   {{Q1 Q2} {Q3} {Q4} {Q5} {D3}}
    dummies  {rows 1 columns 1 tie vss}
    guard    {type ptap net vss}
    exits    {x - b - a - c - z y pg n2 d1 d3 vdd vss ibias}
}
