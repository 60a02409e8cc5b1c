* mirror_dc.sp: hbt_mirror X-to-Z current transfer at its operating point
* ---------------------------------------------------------------------------
* X and Z are held at the conveyor's common-mode level and the common
* emitter C is sunk by an ideal 2 Ic/4, so the X and Z currents split it.
* ---------------------------------------------------------------------------

.param ix=75u vcm=1.6

vdd  vdd 0 {vdd}
vx   x   0 {vcm}
vz   z   0 {vcm}
ic   c   0 {2*ix}
xdut x z c 0 hbt_mirror

.control
op
let ratio = i(vz) / i(vx)
let vbe = v(x) - v(c)
echo "alpha_dc = $&ratio"
echo "vbe_v = $&vbe"
.endc
.end
