* ccii_p_lz_ac.sp: ccii_p_lz small-signal figures and lags at the Ic that gives a target Rx
* ---------------------------------------------------------------------------
* The bench body is benches/ccii_ac.inc; this deck names ccii_p_lz alone.
* ---------------------------------------------------------------------------

.param rx_target=502 vcm=1.5 ic_fixed=0 lz=1 path=1 mirror_units=1
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

xdut  vdd 0 y x z ibias ccii_p_lz

.csparam rxt = {rx_target}
.csparam icfix = {ic_fixed}
.csparam vcmv = {vcm}
.csparam lzc = {lz}
.csparam pathc = {path}
.csparam munits = {mirror_units}

.include benches/ccii_ac.inc
.end
