* ccii_p_lz_op.sp: ccii_p_lz operating point at the Ic that gives a target Rx
* ---------------------------------------------------------------------------
* The bench body is benches/ccii_op.inc; this deck names ccii_p_lz alone.
* ---------------------------------------------------------------------------

.param rx_target=502 vcm=1.5 ic_fixed=0 lz=1 path=1
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

xdut  vdd 0 y x z ibias ccii_p_lz

.csparam rxt = {rx_target}
.csparam icfix = {ic_fixed}
.csparam lzc = {lz}
.csparam pathc = {path}

.include benches/ccii_op.inc
.end
