* ccii_op.sp: ccii operating point at the Ic that gives a target Rx
* ---------------------------------------------------------------------------
* The bias is found as in ccii_ac.sp, on the static Rx. X is then left open
* for the offset, the collector-emitter biases and the bias margins, and
* held at VCM for the Z error current. benches/ccii_post.tcl picks the
* largest VCE and the smallest margin from the figures of each device.
* The body is benches/ccii_op.inc, which ccii_lz_op.sp, ccii_p_op.sp and
* ccii_p_lz_op.sp include as well, each deck naming its one cell.
* Device figures are read on replica units in the bench, because the
* extracted cell renumbers its devices and an @-probe into xdut would void
* the run on a layout.
* ---------------------------------------------------------------------------

.param rx_target=502 vcm=1.5 ic_fixed=0 lz=0 path=0
* Every node is shunted by 10 GOhm, 0.25 nA at 2.5 V, because the
* extracted cell keeps the shorted dummy units, at which some mismatch
* samples find no operating point without it.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 rshunt=1e10

xdut  vdd 0 y x z ibias ccii

.csparam rxt = {rx_target}
.csparam icfix = {ic_fixed}
.csparam lzc = {lz}
.csparam pathc = {path}

.include benches/ccii_op.inc
.end
