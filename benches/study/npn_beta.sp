* npn_beta.sp: current gain of one kit npn13G2 at the mirror's 75 uA
* ---------------------------------------------------------------------------
* Study deck with an ideal emitter sink; the device is diode-connected,
* as Q4 of hbt_mirror is.
* ---------------------------------------------------------------------------

.lib cornerHBT.lib hbt_typ
.temp 27

vx  x 0 1.6
ie  e 0 75u
xq  x x e 0 npn13G2 Nx=1

.control
op
let ib = @q.xq.qnpn13g2[ib]
let ic = @q.xq.qnpn13g2[ic]
let beta = ic / ib
let alpha_mirror = 1 / (1 + 2 / beta)
echo "beta = $&beta"
echo "alpha_mirror_hand = $&alpha_mirror"
.endc
.end
