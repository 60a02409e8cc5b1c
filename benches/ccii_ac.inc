* ---------------------------------------------------------------------------
* ccii_ac.inc
* Small-signal bench body of the conveyor cells
* ---------------------------------------------------------------------------

* Included by ccii_ac.sp, ccii_lz_ac.sp, ccii_p_ac.sp and
* ccii_p_lz_ac.sp, which each name one cell, so that signoff holds
* each cell to its own layout. Its parameters come from those decks.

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

* Replicas: one unit of each member at the unit size of its cell.
* VCVS copy the DUT's nets onto their terminals, so that no DUT node is
* loaded and vdd carries none of their current. The copies are scaled by
* v(replicas), held at 0 V, so that the replicas idle at a fixed forward
* bias through every analysis but the sweep of v(replicas) from 0 to 1 V
* that gives the device figures. An idle HBT with its terminals on one
* node leaves its inner nodes singular in some mismatch samples, so none
* idles at 0 V. Replica HBTs on forced terminals fail some operating points
* from scratch at slow_hot, while the sweep reaches them from the DUT's own.
vreplicas   replicas   0 0
ecopy_vdd   copy_vdd   0 vol='v(vdd) * v(replicas) + 2.5 * (1 - v(replicas))'
ecopy_y     copy_y     0 vol='v(y) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_z     copy_z     0 vol='v(z) * v(replicas) + 1.5 * (1 - v(replicas))'
ecopy_x     copy_x     0 vol='v(x) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_a     copy_a     0 vol='v(xdut.a) * v(replicas) + 0 * (1 - v(replicas))'
ecopy_b     copy_b     0 vol='v(xdut.b) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_c     copy_c     0 vol='v(xdut.c) * v(replicas) + 0 * (1 - v(replicas))'
ecopy_d1    copy_d1    0 vol='v(xdut.d1) * v(replicas) + 1.5 * (1 - v(replicas))'
ecopy_d3    copy_d3    0 vol='v(xdut.d3) * v(replicas) + 1.5 * (1 - v(replicas))'
ecopy_n2    copy_n2    0 vol='v(xdut.n2) * v(replicas) + 0 * (1 - v(replicas))'

* loop units, substrate on vss as in the cell
xrep_q1     copy_d1    copy_y     copy_a 0 npn13G2 Nx=1
xrep_q2     copy_b     copy_b     copy_a 0 npn13G2 Nx=1
xrep_q3     copy_d3    copy_b     copy_c 0 npn13G2 Nx=1
xrep_q4     copy_x     copy_x     copy_c 0 npn13G2 Nx=1
xrep_q5     copy_z     copy_x     copy_c 0 npn13G2 Nx=1

* member gates: filtered lines in the path cells, ibias and pg otherwise
.if (path == 1)
ecopy_ga    copy_ga    0 vol='v(xdut.ga) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_gc    copy_gc    0 vol='v(xdut.gc) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_gr    copy_gr    0 vol='v(xdut.gr) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_gb    copy_gb    0 vol='v(xdut.gb) * v(replicas) + 1.5 * (1 - v(replicas))'
ecopy_gx    copy_gx    0 vol='v(xdut.gx) * v(replicas) + 1.5 * (1 - v(replicas))'
ecopy_gz    copy_gz    0 vol='v(xdut.gz) * v(replicas) + 1.5 * (1 - v(replicas))'
xrep_ma     copy_a     copy_ga    0 0 sg13_hv_nmos w=2u l=0.5u ng=2
xrep_mc     copy_c     copy_gc    0 0 sg13_hv_nmos w=2u l=0.5u ng=2
xrep_mr2    copy_n2    copy_gr    0 0 sg13_hv_nmos w=2u l=0.5u ng=2
.else
ecopy_ga    copy_ga    0 vol='v(ibias) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_gc    copy_gc    0 vol='v(ibias) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_gr    copy_gr    0 vol='v(ibias) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_gb    copy_gb    0 vol='v(xdut.pg) * v(replicas) + 1.5 * (1 - v(replicas))'
ecopy_gx    copy_gx    0 vol='v(xdut.pg) * v(replicas) + 1.5 * (1 - v(replicas))'
ecopy_gz    copy_gz    0 vol='v(xdut.pg) * v(replicas) + 1.5 * (1 - v(replicas))'
xrep_ma     copy_a     copy_ga    0 0 sg13_hv_nmos w=8u l=1u ng=2
xrep_mc     copy_c     copy_gc    0 0 sg13_hv_nmos w=8u l=1u ng=2
xrep_mr2    copy_n2    copy_gr    0 0 sg13_hv_nmos w=8u l=1u ng=2
.endif
xrep_mb     copy_b     copy_gb    copy_vdd copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
xrep_mx     copy_x     copy_gx    copy_vdd copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2

* Z source: both units of each long-Z string, or one short unit
.if (lz == 1)
ecopy_zs1   copy_zs1   0 vol='v(xdut.zs1) * v(replicas) + 2 * (1 - v(replicas))'
ecopy_zs2   copy_zs2   0 vol='v(xdut.zs2) * v(replicas) + 2 * (1 - v(replicas))'
ecopy_zs3   copy_zs3   0 vol='v(xdut.zs3) * v(replicas) + 2 * (1 - v(replicas))'
ecopy_zs4   copy_zs4   0 vol='v(xdut.zs4) * v(replicas) + 2 * (1 - v(replicas))'
xrep_mzt_1  copy_zs1   copy_gz    copy_vdd copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
xrep_mzb_1  copy_z     copy_gz    copy_zs1 copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
xrep_mzt_2  copy_zs2   copy_gz    copy_vdd copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
xrep_mzb_2  copy_z     copy_gz    copy_zs2 copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
xrep_mzt_3  copy_zs3   copy_gz    copy_vdd copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
xrep_mzb_3  copy_z     copy_gz    copy_zs3 copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
xrep_mzt_4  copy_zs4   copy_gz    copy_vdd copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
xrep_mzb_4  copy_z     copy_gz    copy_zs4 copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
.else
xrep_mz     copy_z     copy_gz    copy_vdd copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
.endif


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

* unit counts of the members; path cells have Q3 of 2 * mirror_units, Q4
* and Q5 of mirror_units, an A sink of four units and a B source of two
let units_q3 = 4
let units_q4 = 2
let units_q5 = 2
let units_ma = 2
let units_mb = 1
if pathc > 0
  let units_q3 = 2 * munits
  let units_q4 = munits
  let units_q5 = munits
  let units_ma = 4
  let units_mb = 2
end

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

* expression inputs at the found bias, X open, on the replicas at the
* last point of the sweep
  alter ix = 0
  dc vreplicas 0 1 0.25
  echo "op_ic1 = $&@q.xrep_q1.qnpn13g2[ic]"
  echo "op_ic2 = $&@q.xrep_q2.qnpn13g2[ic]"
  let low = units_q3 * @q.xrep_q3.qnpn13g2[ic]
  echo "op_ic3 = $&low"
  let low = units_q4 * @q.xrep_q4.qnpn13g2[ic]
  echo "op_ic4 = $&low"
  let low = units_q5 * @q.xrep_q5.qnpn13g2[ic]
  echo "op_ic5 = $&low"
  echo "op_beta = $&@q.xrep_q3.qnpn13g2[beta]"
  let low = units_ma * @n.xrep_ma.nsg13_hv_nmos[gds]
  echo "op_ga = $&low"
  let low = units_mb * @n.xrep_mb.nsg13_hv_pmos[gds]
  echo "op_gb = $&low"
  let low = 8 * @n.xrep_mc.nsg13_hv_nmos[gds]
  echo "op_gc = $&low"
  let low = 2 * @n.xrep_mx.nsg13_hv_pmos[gds]
  echo "op_gx = $&low"
* Z source conductance; a string of ccii_lz is a drain-side unit over a
* vdd-side unit: 1 / (rd + rs + (gm + gmb) rd rs) a string
  if lzc > 0
    let low = 0
    let rd = 1 / @n.xrep_mzb_1.nsg13_hv_pmos[gds]
    let rs = 1 / @n.xrep_mzt_1.nsg13_hv_pmos[gds]
    let low = low + 1 / (rd + rs + (@n.xrep_mzb_1.nsg13_hv_pmos[gm] + @n.xrep_mzb_1.nsg13_hv_pmos[gmb]) * rd * rs)
    let rd = 1 / @n.xrep_mzb_2.nsg13_hv_pmos[gds]
    let rs = 1 / @n.xrep_mzt_2.nsg13_hv_pmos[gds]
    let low = low + 1 / (rd + rs + (@n.xrep_mzb_2.nsg13_hv_pmos[gm] + @n.xrep_mzb_2.nsg13_hv_pmos[gmb]) * rd * rs)
    let rd = 1 / @n.xrep_mzb_3.nsg13_hv_pmos[gds]
    let rs = 1 / @n.xrep_mzt_3.nsg13_hv_pmos[gds]
    let low = low + 1 / (rd + rs + (@n.xrep_mzb_3.nsg13_hv_pmos[gm] + @n.xrep_mzb_3.nsg13_hv_pmos[gmb]) * rd * rs)
    let rd = 1 / @n.xrep_mzb_4.nsg13_hv_pmos[gds]
    let rs = 1 / @n.xrep_mzt_4.nsg13_hv_pmos[gds]
    let low = low + 1 / (rd + rs + (@n.xrep_mzb_4.nsg13_hv_pmos[gm] + @n.xrep_mzb_4.nsg13_hv_pmos[gmb]) * rd * rs)
  else
    let low = 2 * @n.xrep_mz.nsg13_hv_pmos[gds]
  end
  echo "op_gz = $&low"
  echo "op_gr = $&@n.xrep_mr2.nsg13_hv_nmos[gds]"
  echo "units_q1 = 1"
  echo "units_q2 = 1"
  echo "units_q3 = $&units_q3"
  echo "units_q4 = $&units_q4"
  echo "units_q5 = $&units_q5"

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
