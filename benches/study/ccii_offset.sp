* ccii_offset.sp: translinear loop offset against the Q3 unit count
* ---------------------------------------------------------------------------
* Study deck, not a signed-off block: the bias currents are ideal sources.
* Q1, Q2 one unit each at Ic/8; Q4 and Q5 two units each at Ic/4;
* Q3 at Ic/2 in two units (plan) or four units (equal density).
* ---------------------------------------------------------------------------

.lib cornerHBT.lib hbt_typ

.param ic=300u vcm=1.6 vdd=2.5
.temp 27

* supplies and input
vdd  vdd 0 {vdd}
vy   y   0 {vcm}
vz   z   0 {vcm}

* loop, plan: Q3 of two units
xq1   d1 y  a  0 npn13G2 Nx=1
xd1   vdd vdd d1 0 npn13G2 Nx=1
xq2   b  b  a  0 npn13G2 Nx=1
xq3a  d3 b  c  0 npn13G2 Nx=1
xq3b  d3 b  c  0 npn13G2 Nx=1
xd3a  vdd vdd d3 0 npn13G2 Nx=1
xd3b  vdd vdd d3 0 npn13G2 Nx=1
xq4a  x  x  c  0 npn13G2 Nx=1
xq4b  x  x  c  0 npn13G2 Nx=1
xq5a  z  x  c  0 npn13G2 Nx=1
xq5b  z  x  c  0 npn13G2 Nx=1
ia    a  0 {ic/4}
ib    vdd b {ic/8}
ix    vdd x {ic/4}
ic    c  0 {ic}

* loop, equal density: Q3 of four units
xq1e  d1e y  ae 0 npn13G2 Nx=1
xd1e  vdd vdd d1e 0 npn13G2 Nx=1
xq2e  be be ae 0 npn13G2 Nx=1
xq3e1 d3e be ce 0 npn13G2 Nx=1
xq3e2 d3e be ce 0 npn13G2 Nx=1
xq3e3 d3e be ce 0 npn13G2 Nx=1
xq3e4 d3e be ce 0 npn13G2 Nx=1
xd3e1 vdd vdd d3e 0 npn13G2 Nx=1
xd3e2 vdd vdd d3e 0 npn13G2 Nx=1
xd3e3 vdd vdd d3e 0 npn13G2 Nx=1
xd3e4 vdd vdd d3e 0 npn13G2 Nx=1
xq4e1 xe xe ce 0 npn13G2 Nx=1
xq4e2 xe xe ce 0 npn13G2 Nx=1
xq5e1 z  xe ce 0 npn13G2 Nx=1
xq5e2 z  xe ce 0 npn13G2 Nx=1
iae   ae 0 {ic/4}
ibe   vdd be {ic/8}
ixe   vdd xe {ic/4}
ice   ce 0 {ic}

.control
op
let vt = 1.380649e-23 * 300.15 / 1.602176634e-19
let offset_plan = 1000 * (v(x) - v(y))
let offset_equal = 1000 * (v(xe) - v(y))
let hand_plan = -1000 * vt * ln(2)
let vce_q3 = v(d3) - v(c)
echo "offset_plan_mv = $&offset_plan"
echo "offset_equal_mv = $&offset_equal"
echo "hand_plan_mv = $&hand_plan"
echo "vce_q3_v = $&vce_q3"
.endc
.end
