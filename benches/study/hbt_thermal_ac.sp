* hbt_thermal_ac.sp: static and AC output conductance of one npn13G2 unit
* ---------------------------------------------------------------------------
* Study deck. The kit's npn13G2 self-heats (selft=1), and ngspice's AC
* analysis gives its thermal term with the opposite sign to the static
* slope. With selft=0 both agree. The conveyor benches therefore take
* their 1 MHz figures from two operating points.
* ---------------------------------------------------------------------------

.lib cornerHBT.lib hbt_typ
.temp 27

vb   b  0 0.78
vc   c  0 dc 1.5 ac 1
xq   c  b  0 0 npn13G2 Nx=1
vb0  b0 0 0.78
vc0  c0 0 dc 1.5 ac 1
xq0  c0 b0 0 0 npn13G2 Nx=1 selft=0

.control
let low = 0
let low0 = 0
let go = 0
let go0 = 0
alter vc = 1.49
alter vc0 = 1.49
op
let low = i(vc)
let low0 = i(vc0)
alter vc = 1.51
alter vc0 = 1.51
op
let go = -(i(vc) - low) / 0.02
let go0 = -(i(vc0) - low0) / 0.02
let ic_ua = -1e6 * i(vc)
echo "ic_ua = $&ic_ua"
let level = 1e6 * go
echo "static_go_us = $&level"
let level = 1e6 * go0
echo "static_go_unheated_us = $&level"
alter vc = 1.5
alter vc0 = 1.5
ac lin 1 1 1
let level = -1e6 * real(i(vc))
echo "ac_go_us = $&level"
let level = -1e6 * real(i(vc0))
echo "ac_go_unheated_us = $&level"
.endc
.end
