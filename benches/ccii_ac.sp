* ccii_ac.sp: ccii small-signal figures and lags at the Ic that gives a target Rx
* ---------------------------------------------------------------------------
* Static figures (Rx, alpha, beta, Ry, Rz) come from two operating points.
* The HBT thermal pole lies near 33 MHz, so the static slope is the 1 MHz
* figure; ngspice's AC analysis of the self-heating npn13G2 gives the
* thermal term with the wrong sign (benches/study/hbt_thermal_ac.sp).
* Lags come from AC analyses at 400 MHz, 800 MHz and the band frequency
* 400 MHz * 1004 / rx_target, far above that pole.
* lz=1 puts the long-Z cell ccii_lz in place of ccii, and path=1 the path
* cells ccii_p and ccii_p_lz; the rest is the same. mirror_units gives the
* Q4 and Q5 units of a path cell (Q3 holds twice as many), for the unit
* study, whose cells hold one to four.
* ---------------------------------------------------------------------------

.param rx_target=502 vcm=1.5 ic_fixed=0 lz=0 path=0 mirror_units=1
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* supplies and bias
vdd   vdd 0 {vdd}
ib    vdd ibias 40u

* conveyor: X test current, X load switched by alter, Z at AC ground
vy    y  0  dc {vcm} ac 0
ix    0  x  dc 0 ac 1
rl    x  xl 1e12
cl    x  xl 1e-18
vxl   xl 0  {vcm}
vz    z  0  dc {vcm} ac 0
.if (path == 1)
.if (lz == 1)
xdut  vdd 0 y x z ibias ccii_p_lz
.else
xdut  vdd 0 y x z ibias ccii_p
.endif
.else
.if (lz == 1)
xdut  vdd 0 y x z ibias ccii_lz
.else
xdut  vdd 0 y x z ibias ccii
.endif
.endif

.csparam rxt = {rx_target}
.csparam icfix = {ic_fixed}
.csparam vcmv = {vcm}
.csparam lzc = {lz}
.csparam pathc = {path}
.csparam munits = {mirror_units}

.control
set noaskquit

* vectors made before the first analysis outlive every plot
let fb = 400e6 * 1004 / rxt
let ibv = 0.3 / rxt / 8
let ibmax = 4 * ibv
let ibmin = ibv / 32
let converged = 0
let step = 0
let steps = 12
let dx = 0
let rx = 0
let alpha = 0
let gain = 0
let ry = 0
let rz = 0
let rd = 0
let rs = 0
let low = 0
let level = 0
let lag = 0
let dead = 0

* a fixed Ic takes one pass and no search
if icfix > 0
  let ibv = icfix / 8
  let steps = 1
end

* Ic search on the static Rx: Rx*Ic is nearly constant, so the bias is
* scaled by Rx/target, within 1/32 to 4 times the first guess
while step < steps
  alter ib = $&ibv
  let dx = ibv * 8 / 100
  let low = -dx
  alter ix = $&low
  op
  let low = v(x)
  alter ix = $&dx
  op
  let rx = (v(x) - low) / (2 * dx)
  echo "search: step $&step ibias $&ibv rx $&rx"
  if abs(rx / rxt - 1) < 1e-3 or icfix > 0
    let converged = 1
    break
  end
  let ibv = ibv * rx / rxt
  if ibv > ibmax
    let ibv = ibmax
  end
  if ibv < ibmin
    let ibv = ibmin
  end
  let step = step + 1
end
if converged eq 0
  let dead = 1
end

* a conveyor that the search cannot bias runs nothing more, because its
* floating emitters leave later operating points without a solution
if dead eq 1
  echo "dead = 1"
  echo "ic_ua = 0"
  echo "rx_ohm = $&rx"
  echo "alpha = 0"
  echo "beta = 0"
  echo "lag_fol_deg = 180"
  echo "lag_mir_deg = 180"
  echo "lag_fol_400_deg = 180"
  echo "lag_fol_800_deg = 180"
  echo "lag_mir_400_deg = 180"
  echo "lag_mir_800_deg = 180"
  echo "lag_c3_400_deg = 180"
  echo "lag_c3_800_deg = 180"
else
* alpha: the same two points, Z held
  let low = -dx
  alter ix = $&low
  op
  let low = i(vz)
  alter ix = $&dx
  op
  let alpha = -(i(vz) - low) / (2 * dx)
  if alpha < 0.5
    let dead = 1
  end

* expression inputs at the found bias, X open
  alter ix = 0
  op
  echo "op_ic1 = $&@q.xdut.xq1.qnpn13g2[ic]"
  echo "op_ic2 = $&@q.xdut.xq2.qnpn13g2[ic]"
  echo "op_beta = $&@q.xdut.xq3_1.qnpn13g2[beta]"
  if pathc > 0
* path cells: Q3 of 2 * mirror_units, Q4 and Q5 of mirror_units, A sink
* of four units, B source of two
    let level = @q.xdut.xq3_1.qnpn13g2[ic] + @q.xdut.xq3_2.qnpn13g2[ic]
    let low = @q.xdut.xq4_1.qnpn13g2[ic]
    let gain = @q.xdut.xq5_1.qnpn13g2[ic]
    if munits > 1
      let level = level + @q.xdut.xq3_3.qnpn13g2[ic] + @q.xdut.xq3_4.qnpn13g2[ic]
      let low = low + @q.xdut.xq4_2.qnpn13g2[ic]
      let gain = gain + @q.xdut.xq5_2.qnpn13g2[ic]
    end
    if munits > 2
      let level = level + @q.xdut.xq3_5.qnpn13g2[ic] + @q.xdut.xq3_6.qnpn13g2[ic]
      let low = low + @q.xdut.xq4_3.qnpn13g2[ic]
      let gain = gain + @q.xdut.xq5_3.qnpn13g2[ic]
    end
    if munits > 3
      let level = level + @q.xdut.xq3_7.qnpn13g2[ic] + @q.xdut.xq3_8.qnpn13g2[ic]
      let low = low + @q.xdut.xq4_4.qnpn13g2[ic]
      let gain = gain + @q.xdut.xq5_4.qnpn13g2[ic]
    end
    echo "op_ic3 = $&level"
    echo "op_ic4 = $&low"
    echo "op_ic5 = $&gain"
    let low = 2 * munits
    echo "units_q1 = 1"
    echo "units_q2 = 1"
    echo "units_q3 = $&low"
    echo "units_q4 = $&munits"
    echo "units_q5 = $&munits"
    let low = @n.xdut.xma_1.nsg13_hv_nmos[gds] + @n.xdut.xma_2.nsg13_hv_nmos[gds] + @n.xdut.xma_3.nsg13_hv_nmos[gds] + @n.xdut.xma_4.nsg13_hv_nmos[gds]
    echo "op_ga = $&low"
    let low = @n.xdut.xmb_1.nsg13_hv_pmos[gds] + @n.xdut.xmb_2.nsg13_hv_pmos[gds]
    echo "op_gb = $&low"
    let gain = 0
  else
    let low = @q.xdut.xq3_1.qnpn13g2[ic] + @q.xdut.xq3_2.qnpn13g2[ic] + @q.xdut.xq3_3.qnpn13g2[ic] + @q.xdut.xq3_4.qnpn13g2[ic]
    echo "op_ic3 = $&low"
    let low = @q.xdut.xq4_1.qnpn13g2[ic] + @q.xdut.xq4_2.qnpn13g2[ic]
    echo "op_ic4 = $&low"
    let low = @q.xdut.xq5_1.qnpn13g2[ic] + @q.xdut.xq5_2.qnpn13g2[ic]
    echo "op_ic5 = $&low"
    echo "units_q1 = 1"
    echo "units_q2 = 1"
    echo "units_q3 = 4"
    echo "units_q4 = 2"
    echo "units_q5 = 2"
    let low = @n.xdut.xma_1.nsg13_hv_nmos[gds] + @n.xdut.xma_2.nsg13_hv_nmos[gds]
    echo "op_ga = $&low"
    echo "op_gb = $&@n.xdut.xmb.nsg13_hv_pmos[gds]"
  end
  let low = @n.xdut.xmc_1.nsg13_hv_nmos[gds] + @n.xdut.xmc_2.nsg13_hv_nmos[gds] + @n.xdut.xmc_3.nsg13_hv_nmos[gds] + @n.xdut.xmc_4.nsg13_hv_nmos[gds]
  let low = low + @n.xdut.xmc_5.nsg13_hv_nmos[gds] + @n.xdut.xmc_6.nsg13_hv_nmos[gds] + @n.xdut.xmc_7.nsg13_hv_nmos[gds] + @n.xdut.xmc_8.nsg13_hv_nmos[gds]
  echo "op_gc = $&low"
  let low = @n.xdut.xmx_1.nsg13_hv_pmos[gds] + @n.xdut.xmx_2.nsg13_hv_pmos[gds]
  echo "op_gx = $&low"
* Z source conductance; a string of ccii_lz is a drain-side unit over a
* vdd-side unit: 1 / (rd + rs + (gm + gmb) rd rs) a string
  if lzc > 0
    let low = 0
    let rd = 1 / @n.xdut.xmzb_1.nsg13_hv_pmos[gds]
    let rs = 1 / @n.xdut.xmzt_1.nsg13_hv_pmos[gds]
    let low = low + 1 / (rd + rs + (@n.xdut.xmzb_1.nsg13_hv_pmos[gm] + @n.xdut.xmzb_1.nsg13_hv_pmos[gmb]) * rd * rs)
    let rd = 1 / @n.xdut.xmzb_2.nsg13_hv_pmos[gds]
    let rs = 1 / @n.xdut.xmzt_2.nsg13_hv_pmos[gds]
    let low = low + 1 / (rd + rs + (@n.xdut.xmzb_2.nsg13_hv_pmos[gm] + @n.xdut.xmzb_2.nsg13_hv_pmos[gmb]) * rd * rs)
    let rd = 1 / @n.xdut.xmzb_3.nsg13_hv_pmos[gds]
    let rs = 1 / @n.xdut.xmzt_3.nsg13_hv_pmos[gds]
    let low = low + 1 / (rd + rs + (@n.xdut.xmzb_3.nsg13_hv_pmos[gm] + @n.xdut.xmzb_3.nsg13_hv_pmos[gmb]) * rd * rs)
    let rd = 1 / @n.xdut.xmzb_4.nsg13_hv_pmos[gds]
    let rs = 1 / @n.xdut.xmzt_4.nsg13_hv_pmos[gds]
    let low = low + 1 / (rd + rs + (@n.xdut.xmzb_4.nsg13_hv_pmos[gm] + @n.xdut.xmzb_4.nsg13_hv_pmos[gmb]) * rd * rs)
  else
    let low = @n.xdut.xmz_1.nsg13_hv_pmos[gds] + @n.xdut.xmz_2.nsg13_hv_pmos[gds]
  end
  echo "op_gz = $&low"
  echo "op_gr = $&@n.xdut.xmr2.nsg13_hv_nmos[gds]"

* beta and Ry: Y moved 10 mV each way, X open
  let level = vcmv - 0.01
  alter vy = $&level
  op
  let low = v(x)
  let ry = i(vy)
  let level = vcmv + 0.01
  alter vy = $&level
  op
  let gain = (v(x) - low) / 0.02
  let ry = 0.02 / (ry - i(vy))

* Rz: Z moved 10 mV each way, X open
  alter vy = $&vcmv
  let level = vcmv - 0.01
  alter vz = $&level
  op
  let rz = i(vz)
  let level = vcmv + 0.01
  alter vz = $&level
  op
  let rz = 0.02 / (rz - i(vz))
  alter vz = $&vcmv

* mirror lag: test current into X, Z at AC ground
  ac lin 1 400e6 400e6
  let lag = -180 / pi * ph(-i(vz))
  if dead eq 1
    let lag = 180
  end
  echo "lag_mir_400_deg = $&lag"
  ac lin 1 800e6 800e6
  let lag = -180 / pi * ph(-i(vz))
  if dead eq 1
    let lag = 180
  end
  echo "lag_mir_800_deg = $&lag"
  ac lin 1 $&fb $&fb
  let lag = -180 / pi * ph(-i(vz))
  if dead eq 1
    let lag = 180
  end
  echo "lag_mir_deg = $&lag"

* follower lag: Y driven, X loaded by 2 Rx to VCM
  alter ix acmag = 0
  alter vy acmag = 1
  let low = 2 * rxt
  alter rl = $&low
  ac lin 1 400e6 400e6
  let lag = -180 / pi * ph(v(x))
  if dead eq 1
    let lag = 180
  end
  echo "lag_fol_400_deg = $&lag"
  ac lin 1 800e6 800e6
  let lag = -180 / pi * ph(v(x))
  if dead eq 1
    let lag = 180
  end
  echo "lag_fol_800_deg = $&lag"
  ac lin 1 $&fb $&fb
  let lag = -180 / pi * ph(v(x))
  if dead eq 1
    let lag = 180
  end
  echo "lag_fol_deg = $&lag"

* CCII3 lag: Z current delivered per Vy, X returned through 1 kohm and
* 3.5 pF to VCM
  alter rl = 1000
  alter cl = 3.5p
  ac lin 1 400e6 400e6
  let lag = -180 / pi * ph(i(vz))
  if dead eq 1
    let lag = 180
  end
  echo "lag_c3_400_deg = $&lag"
  ac lin 1 800e6 800e6
  let lag = -180 / pi * ph(i(vz))
  if dead eq 1
    let lag = 180
  end
  echo "lag_c3_800_deg = $&lag"

* Z loss at 800 MHz, above the thermal pole, for the node loss lead
  alter rl = 1e12
  alter cl = 1e-18
  alter vy acmag = 0
  alter vz acmag = 1
  ac lin 1 800e6 800e6
  let low = 1 / real(-i(vz))
  echo "rz_800_ohm = $&low"

* a dead conveyor fails every row
  if dead eq 1
    let alpha = 0
    let gain = 0
  end
  let low = 1e6 * 8 * ibv
  echo "dead = $&dead"
  echo "ic_ua = $&low"
  echo "rx_ohm = $&rx"
  let low = rx * 8 * ibv
  echo "rx_ic_v = $&low"
  echo "alpha = $&alpha"
  echo "beta = $&gain"
  echo "ry_ohm = $&ry"
  echo "rz_ohm = $&rz"
end
.endc
.end
