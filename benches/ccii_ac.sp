* ccii_ac.sp: ccii small-signal figures and lags at the Ic that gives a target Rx
* ---------------------------------------------------------------------------
* Static figures (Rx, alpha, beta, Ry, Rz) come from two operating points.
* The HBT thermal pole lies near 33 MHz, so the static slope is the 1 MHz
* figure; ngspice's AC analysis of the self-heating npn13G2 gives the
* thermal term with the wrong sign (benches/study/hbt_thermal_ac.sp).
* Lags come from AC analyses at 400 MHz, 800 MHz and the band frequency
* 400 MHz * 1004 / rx_target, far above that pole.
* The body is benches/ccii_ac.inc, which ccii_lz_ac.sp, ccii_p_ac.sp and
* ccii_p_lz_ac.sp include as well, each deck naming its one cell. In the
* path decks mirror_units gives the Q4 and Q5 units (Q3 holds twice as
* many), for the unit study, whose cells hold one to four.
* Device figures are read on replica units in the bench, because the
* extracted cell renumbers its devices and an @-probe into xdut would void
* the run on a layout. A member's figure is its unit's times its unit count.
* ---------------------------------------------------------------------------

.param rx_target=502 vcm=1.5 ic_fixed=0 lz=0 path=0 mirror_units=1
* Every node is shunted by 10 GOhm, 0.25 nA at 2.5 V, because the
* extracted cell keeps the shorted dummy units, at which some mismatch
* samples find no operating point without it.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 rshunt=1e10

xdut  vdd 0 y x z ibias ccii

.csparam rxt = {rx_target}
.csparam icfix = {ic_fixed}
.csparam vcmv = {vcm}
.csparam lzc = {lz}
.csparam pathc = {path}
.csparam munits = {mirror_units}

.include benches/ccii_ac.inc
.end
