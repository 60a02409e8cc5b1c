* quad_gradient.sp: translinear loop offset under a linear Vbe gradient
* ---------------------------------------------------------------------------
* Study deck, not a signed-off block: the bias currents are ideal sources.
* Q1 to Q4 one unit each at Ic/8, in the tiled quad and in a line of four
* units (a column, so the line's gradient is along y).
* Each base has a source in series that adds its shift to the external Vbe,
* so a unit with a positive shift needs that much more Vbe from the loop,
* and Vx - Vy moves by (s2 - s1) + (s4 - s3) for unit shifts s1 to s4.
* ---------------------------------------------------------------------------

.lib cornerHBT.lib hbt_typ
.include unit_positions.inc

.param ic=300u vcm=1.5 vdd=2.5
.temp 27

* gradient: 1% of the unit's own Vbe for each 100 um
.param grad_per_um = {0.01 / 100}
.param grad_x = 0  grad_y = 0

* operating Vbe of each unit, set from the first operating point
.param vbe_q1 = 0  vbe_q2 = 0  vbe_q3 = 0  vbe_q4 = 0
.param vbe_r1 = 0  vbe_r2 = 0  vbe_r3 = 0  vbe_r4 = 0

* centroids of the four members
.param quad_cx = {(quad_q1_x + quad_q2_x + quad_q3_x + quad_q4_x) / 4}
.param quad_cy = {(quad_q1_y + quad_q2_y + quad_q3_y + quad_q4_y) / 4}
.param line_cx  = {(line_q1_x + line_q2_x + line_q3_x + line_q4_x) / 4}
.param line_cy  = {(line_q1_y + line_q2_y + line_q3_y + line_q4_y) / 4}

* line spans for the hand figure, (p2 - p1) + (p4 - p3)
.param line_span_x = {(line_q2_x - line_q1_x) + (line_q4_x - line_q3_x)}
.param line_span_y = {(line_q2_y - line_q1_y) + (line_q4_y - line_q3_y)}
.csparam line_span_x = {line_span_x}
.csparam line_span_y = {line_span_y}

* supplies and input
vdd  vdd 0 {vdd}
vy   y   0 {vcm}

* ---------------------------------------------------------------------------
* Loop, tiled quad
* ---------------------------------------------------------------------------

vgq1  y   bq1  {grad_per_um * vbe_q1 * (grad_x * (quad_q1_x - quad_cx) + grad_y * (quad_q1_y - quad_cy))}
vgq2  bd  bq2  {grad_per_um * vbe_q2 * (grad_x * (quad_q2_x - quad_cx) + grad_y * (quad_q2_y - quad_cy))}
vgq3  bd  bq3  {grad_per_um * vbe_q3 * (grad_x * (quad_q3_x - quad_cx) + grad_y * (quad_q3_y - quad_cy))}
vgq4  x   bq4  {grad_per_um * vbe_q4 * (grad_x * (quad_q4_x - quad_cx) + grad_y * (quad_q4_y - quad_cy))}

xq1   d1   bq1  a    0  npn13G2 Nx=1
xq2   bd   bq2  a    0  npn13G2 Nx=1
xq3   d3   bq3  cn   0  npn13G2 Nx=1
xq4   x    bq4  cn   0  npn13G2 Nx=1
xd1   vdd  vdd  d1   0  npn13G2 Nx=1
xd3   vdd  vdd  d3   0  npn13G2 Nx=1

ia    a    0    {ic/4}
ib    vdd  bd   {ic/8}
ix    vdd  x    {ic/8}
icn   cn   0    {ic/4}

* ---------------------------------------------------------------------------
* Loop, line
* ---------------------------------------------------------------------------

vgr1  y    br1  {grad_per_um * vbe_r1 * (grad_x * (line_q1_x - line_cx) + grad_y * (line_q1_y - line_cy))}
vgr2  bdr  br2  {grad_per_um * vbe_r2 * (grad_x * (line_q2_x - line_cx) + grad_y * (line_q2_y - line_cy))}
vgr3  bdr  br3  {grad_per_um * vbe_r3 * (grad_x * (line_q3_x - line_cx) + grad_y * (line_q3_y - line_cy))}
vgr4  xr   br4  {grad_per_um * vbe_r4 * (grad_x * (line_q4_x - line_cx) + grad_y * (line_q4_y - line_cy))}

xr1   d1r  br1  ar   0  npn13G2 Nx=1
xr2   bdr  br2  ar   0  npn13G2 Nx=1
xr3   d3r  br3  cnr  0  npn13G2 Nx=1
xr4   xr   br4  cnr  0  npn13G2 Nx=1
xd1r  vdd  vdd  d1r  0  npn13G2 Nx=1
xd3r  vdd  vdd  d3r  0  npn13G2 Nx=1

iar   ar   0    {ic/4}
ibr   vdd  bdr  {ic/8}
ixr   vdd  xr   {ic/8}
icnr  cnr  0    {ic/4}

.control
* no gradient (plot op1)
op
let vbe_q1 = v(bq1) - v(a)
let vbe_q2 = v(bq2) - v(a)
let vbe_q3 = v(bq3) - v(cn)
let vbe_q4 = v(bq4) - v(cn)
let vbe_r1 = v(br1) - v(ar)
let vbe_r2 = v(br2) - v(ar)
let vbe_r3 = v(br3) - v(cnr)
let vbe_r4 = v(br4) - v(cnr)
let quad_none = 1000 * (v(x) - v(y))
let line_none = 1000 * (v(xr) - v(y))
let quad_vbe = (vbe_q1 + vbe_q2 + vbe_q3 + vbe_q4) / 4
let line_vbe = (vbe_r1 + vbe_r2 + vbe_r3 + vbe_r4) / 4
let line_hand_x = 1000 * 0.01 * line_vbe * const.line_span_x / 100
let line_hand_y = 1000 * 0.01 * line_vbe * const.line_span_y / 100

alterparam vbe_q1 = $&vbe_q1
alterparam vbe_q2 = $&vbe_q2
alterparam vbe_q3 = $&vbe_q3
alterparam vbe_q4 = $&vbe_q4
alterparam vbe_r1 = $&vbe_r1
alterparam vbe_r2 = $&vbe_r2
alterparam vbe_r3 = $&vbe_r3
alterparam vbe_r4 = $&vbe_r4

* gradient along x (plot op2)
alterparam grad_x = 1
reset
op
let quad_x = 1000 * (v(x) - v(y))
let line_x = 1000 * (v(xr) - v(y))

* gradient along y (plot op3)
alterparam grad_x = 0
alterparam grad_y = 1
reset
op
let quad_y = 1000 * (v(x) - v(y))
let line_y = 1000 * (v(xr) - v(y))

* gradient-only parts and their magnitude over all directions
let quad_gradient_x = op2.quad_x - op1.quad_none
let quad_gradient_y = quad_y - op1.quad_none
let line_gradient_x = op2.line_x - op1.line_none
let line_gradient_y = line_y - op1.line_none
let quad_magnitude = sqrt(quad_gradient_x^2 + quad_gradient_y^2)
let line_magnitude = sqrt(line_gradient_x^2 + line_gradient_y^2)
let quad_offset_x = op2.quad_x
let line_offset_x = op2.line_x
let quad_offset_none = op1.quad_none
let line_offset_none = op1.line_none
let quad_vbe_v = op1.quad_vbe
let line_vbe_v = op1.line_vbe
let line_hand_x = op1.line_hand_x
let line_hand_y = op1.line_hand_y

echo "quad_vbe_v = $&quad_vbe_v"
echo "quad_offset_none_mv = $&quad_offset_none"
echo "quad_offset_x_mv = $&quad_offset_x"
echo "quad_offset_y_mv = $&quad_y"
echo "quad_gradient_x_mv = $&quad_gradient_x"
echo "quad_gradient_y_mv = $&quad_gradient_y"
echo "quad_magnitude_mv = $&quad_magnitude"
echo "line_vbe_v = $&line_vbe_v"
echo "line_offset_none_mv = $&line_offset_none"
echo "line_offset_x_mv = $&line_offset_x"
echo "line_offset_y_mv = $&line_y"
echo "line_gradient_x_mv = $&line_gradient_x"
echo "line_gradient_y_mv = $&line_gradient_y"
echo "line_magnitude_mv = $&line_magnitude"
echo "line_hand_x_mv = $&line_hand_x"
echo "line_hand_y_mv = $&line_hand_y"
.endc
.end
