* ---------------------------------------------------------------------------
* ccii_op.inc
* Operating-point bench body of the conveyor cells
* ---------------------------------------------------------------------------

* Included by ccii_op.sp, ccii_lz_op.sp, ccii_p_op.sp and
* ccii_p_lz_op.sp, which each name one cell, so that signoff holds
* each cell to its own layout. Its parameters come from those decks.

* supplies and bias
vdd   vdd 0 {vdd}
ib    vdd ibias 40u

* conveyor: X test current, X held at VCM by alter, Z held
vy    y  0  {vcm}
ix    0  x  0
rl    x  xl 1e12
vxl   xl 0  {vcm}
vz    z  0  {vcm}

* Replicas: one unit of each bias member at the unit size of its cell.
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
ecopy_ibias copy_ibias 0 vol='v(ibias) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_z     copy_z     0 vol='v(z) * v(replicas) + 1.5 * (1 - v(replicas))'
ecopy_x     copy_x     0 vol='v(x) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_a     copy_a     0 vol='v(xdut.a) * v(replicas) + 0 * (1 - v(replicas))'
ecopy_b     copy_b     0 vol='v(xdut.b) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_c     copy_c     0 vol='v(xdut.c) * v(replicas) + 0 * (1 - v(replicas))'
ecopy_n2    copy_n2    0 vol='v(xdut.n2) * v(replicas) + 0 * (1 - v(replicas))'
ecopy_pg    copy_pg    0 vol='v(xdut.pg) * v(replicas) + 1.5 * (1 - v(replicas))'

* member gates: filtered lines in the path cells, ibias and pg otherwise
.if (path == 1)
ecopy_ga    copy_ga    0 vol='v(xdut.ga) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_gc    copy_gc    0 vol='v(xdut.gc) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_gr    copy_gr    0 vol='v(xdut.gr) * v(replicas) + 0.8 * (1 - v(replicas))'
ecopy_gb    copy_gb    0 vol='v(xdut.gb) * v(replicas) + 1.5 * (1 - v(replicas))'
ecopy_gx    copy_gx    0 vol='v(xdut.gx) * v(replicas) + 1.5 * (1 - v(replicas))'
ecopy_gz    copy_gz    0 vol='v(xdut.gz) * v(replicas) + 1.5 * (1 - v(replicas))'
xrep_mr1    copy_ibias copy_ibias 0 0 sg13_hv_nmos w=2u l=0.5u ng=2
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
xrep_mr1    copy_ibias copy_ibias 0 0 sg13_hv_nmos w=8u l=1u ng=2
xrep_ma     copy_a     copy_ga    0 0 sg13_hv_nmos w=8u l=1u ng=2
xrep_mc     copy_c     copy_gc    0 0 sg13_hv_nmos w=8u l=1u ng=2
xrep_mr2    copy_n2    copy_gr    0 0 sg13_hv_nmos w=8u l=1u ng=2
.endif
xrep_mp     copy_pg    copy_pg    copy_vdd copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
xrep_mb     copy_b     copy_gb    copy_vdd copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
xrep_mx     copy_x     copy_gx    copy_vdd copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2

* Z source: the drain-side unit of each long-Z string, or one short unit
.if (lz == 1)
ecopy_zs1   copy_zs1   0 vol='v(xdut.zs1) * v(replicas) + 2 * (1 - v(replicas))'
ecopy_zs2   copy_zs2   0 vol='v(xdut.zs2) * v(replicas) + 2 * (1 - v(replicas))'
ecopy_zs3   copy_zs3   0 vol='v(xdut.zs3) * v(replicas) + 2 * (1 - v(replicas))'
ecopy_zs4   copy_zs4   0 vol='v(xdut.zs4) * v(replicas) + 2 * (1 - v(replicas))'
xrep_mzb_1  copy_z     copy_gz    copy_zs1 copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
xrep_mzb_2  copy_z     copy_gz    copy_zs2 copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
xrep_mzb_3  copy_z     copy_gz    copy_zs3 copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
xrep_mzb_4  copy_z     copy_gz    copy_zs4 copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
.else
xrep_mz     copy_z     copy_gz    copy_vdd copy_vdd sg13_hv_pmos w=16u l=0.9u ng=2
.endif


.control
set noaskquit

* vectors made before the first analysis outlive every plot
let ibv = 0.3 / rxt / 8
let ibmax = 4 * ibv
let ibmin = ibv / 32
let converged = 0
let step = 0
let steps = 12
let dx = 0
let rx = 0
let low = 0
let level = 0
let dead = 0
let offset = 0
let idd = 0
let iz = 0

* the cell and Z source that the margins list
echo "long_z = $&lzc"
echo "path_cell = $&pathc"

* a fixed Ic takes one pass and no search
if icfix > 0
  let ibv = icfix / 8
  let steps = 1
end

* Ic search on the static Rx, as in ccii_ac.sp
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

* X open; an offset beyond 100 mV marks a conveyor that is biased but
* not working, such as one whose devices saturate
if dead eq 0
  alter ix = 0
  op
  let offset = 1000 * (v(x) - v(y))
  let idd = -1000 * i(vdd)
  if abs(offset) > 100
    let dead = 1
  end
end

* a dead conveyor runs nothing more and fails every row
if dead eq 1
  echo "dead = 1"
  echo "ic_ua = 0"
  echo "rx_ohm = $&rx"
  echo "offset_mv = 1000"
  echo "offset_signed_mv = 1000"
  echo "idd_ma = 0"
  echo "idd_per_ic = 0"
  echo "iz_error_ua = 0"
  echo "vce_q1 = 99"
  echo "vce_d1 = 99"
  echo "vce_q2 = 99"
  echo "vce_q3 = 99"
  echo "vce_d3 = 99"
  echo "vce_q4 = 99"
  echo "vce_q5 = 99"
  echo "vce_qr = 99"
  echo "vbc_q1 = 0"
  echo "vbc_q3 = 0"
  echo "vbc_q5 = 0"
  echo "vbc_qr = 0"
  echo "margin_mr1 = -1"
  echo "margin_ma = -1"
  echo "margin_mc = -1"
  echo "margin_mr2 = -1"
  echo "margin_mp = -1"
  echo "margin_mb = -1"
  echo "margin_mx = -1"
  if lzc > 0
    echo "margin_mz_1 = -1"
    echo "margin_mz_2 = -1"
    echo "margin_mz_3 = -1"
    echo "margin_mz_4 = -1"
  else
    echo "margin_mz = -1"
  end
else
* collector-emitter and base-collector bias of every HBT member
  let level = v(xdut.d1) - v(xdut.a)
  echo "vce_q1 = $&level"
  let level = v(vdd) - v(xdut.d1)
  echo "vce_d1 = $&level"
  let level = v(xdut.b) - v(xdut.a)
  echo "vce_q2 = $&level"
  let level = v(xdut.d3) - v(xdut.c)
  echo "vce_q3 = $&level"
  let level = v(vdd) - v(xdut.d3)
  echo "vce_d3 = $&level"
  let level = v(x) - v(xdut.c)
  echo "vce_q4 = $&level"
  let level = v(z) - v(xdut.c)
  echo "vce_q5 = $&level"
  let level = v(xdut.pg) - v(xdut.n2)
  echo "vce_qr = $&level"
  let level = v(y) - v(xdut.d1)
  echo "vbc_q1 = $&level"
  let level = v(xdut.b) - v(xdut.d3)
  echo "vbc_q3 = $&level"
  let level = v(x) - v(z)
  echo "vbc_q5 = $&level"
  let level = v(xdut.b) - v(xdut.pg)
  echo "vbc_qr = $&level"

* Vds - Vdsat of every bias member, on its replica at the last point
  dc vreplicas 0 1 0.25
  let level = @n.xrep_mr1.nsg13_hv_nmos[vds] - @n.xrep_mr1.nsg13_hv_nmos[vdss]
  echo "margin_mr1 = $&level"
  let level = @n.xrep_ma.nsg13_hv_nmos[vds] - @n.xrep_ma.nsg13_hv_nmos[vdss]
  echo "margin_ma = $&level"
  let level = @n.xrep_mc.nsg13_hv_nmos[vds] - @n.xrep_mc.nsg13_hv_nmos[vdss]
  echo "margin_mc = $&level"
  let level = @n.xrep_mr2.nsg13_hv_nmos[vds] - @n.xrep_mr2.nsg13_hv_nmos[vdss]
  echo "margin_mr2 = $&level"
  let level = @n.xrep_mp.nsg13_hv_pmos[vds] - @n.xrep_mp.nsg13_hv_pmos[vdss]
  echo "margin_mp = $&level"
  let level = @n.xrep_mb.nsg13_hv_pmos[vds] - @n.xrep_mb.nsg13_hv_pmos[vdss]
  echo "margin_mb = $&level"
  let level = @n.xrep_mx.nsg13_hv_pmos[vds] - @n.xrep_mx.nsg13_hv_pmos[vdss]
  echo "margin_mx = $&level"
* Z source: in ccii_lz each string of two units is one long device, whose
* drain-side unit sets its margin while the vdd-side unit runs in triode
  if lzc > 0
    let level = @n.xrep_mzb_1.nsg13_hv_pmos[vds] - @n.xrep_mzb_1.nsg13_hv_pmos[vdss]
    echo "margin_mz_1 = $&level"
    let level = @n.xrep_mzb_2.nsg13_hv_pmos[vds] - @n.xrep_mzb_2.nsg13_hv_pmos[vdss]
    echo "margin_mz_2 = $&level"
    let level = @n.xrep_mzb_3.nsg13_hv_pmos[vds] - @n.xrep_mzb_3.nsg13_hv_pmos[vdss]
    echo "margin_mz_3 = $&level"
    let level = @n.xrep_mzb_4.nsg13_hv_pmos[vds] - @n.xrep_mzb_4.nsg13_hv_pmos[vdss]
    echo "margin_mz_4 = $&level"
  else
    let level = @n.xrep_mz.nsg13_hv_pmos[vds] - @n.xrep_mz.nsg13_hv_pmos[vdss]
    echo "margin_mz = $&level"
  end

* Z error current: X held at VCM, positive into Z
  alter rl = 1e-3
  op
  let iz = -1e6 * i(vz)

  echo "dead = 0"
  let low = 1e6 * 8 * ibv
  echo "ic_ua = $&low"
  echo "rx_ohm = $&rx"
  let level = abs(offset)
  echo "offset_mv = $&level"
  echo "offset_signed_mv = $&offset"
  echo "idd_ma = $&idd"
  let low = idd / (1000 * 8 * ibv)
  echo "idd_per_ic = $&low"
  echo "iz_error_ua = $&iz"
end
.endc
