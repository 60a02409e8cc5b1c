* ccii_path.sp: lag of the node-5 current behind V1 through the floating resistor and CCII2
* ---------------------------------------------------------------------------
* CCIIa and CCIIb form the floating resistor from node 1 to X2, the X of
* CCII2, whose Y sits at VCM and whose Z goes to node 5. V1 drives node 1;
* node 5 is an AC ground, so the path lag is the phase of the current
* sunk at Z2 behind V1. The three conveyors run at one Ic, found on the Rx
* of CCII2. path=1 puts the path cells in place of ccii and ccii_lz.
* Lags come at 400 MHz, 800 MHz and the band frequency of the Rx,
* 400 MHz * 1004 / rx_target, or at freq where it is set (the crossings).
* rshunt gives every node 10 Gohm to ground, about 0.15 nA, without which
* the operating point of some corners fails to converge from scratch.
* ---------------------------------------------------------------------------

.param rx_target=502 vcm=1.5 freq=0 ic_fixed=0 path=0
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 rshunt=1e10

* supplies and bias, one feed a conveyor
vdd   vdd 0 {vdd}
iba   vdd iba 40u
ibb   vdd ibb 40u
ib2   vdd ib2 40u

* V1 at node 1; CCII2 Y at VCM; X2 test current for the Rx search; vsa
* senses the current that Za delivers into X2
v1    n1 0  dc {vcm} ac 1
vy2   y2 0  dc {vcm}
ix    0  x2 dc 0
vsa   za x2 dc 0

* node 5: held at VCM by 1 H, AC ground through cg; the node-5 check
* shrinks cg and leaves 0.12 pF, with the same operating point
l5    n5 lv 1
vl5   lv 0  dc {vcm}
cg    n5 zg 1u
vz    zg 0  dc 0 ac 0
c5    n5 0  0.12p

.if (path == 1)
xa    vdd 0 n1 xab za iba ccii_p
xb    vdd 0 x2 xab n1 ibb ccii_p_lz
xc    vdd 0 y2 x2 n5 ib2 ccii_p_lz
.else
xa    vdd 0 n1 xab za iba ccii
xb    vdd 0 x2 xab n1 ibb ccii_lz
xc    vdd 0 y2 x2 n5 ib2 ccii_lz
.endif

.csparam rxt = {rx_target}
.csparam fset = {freq}
.csparam icfix = {ic_fixed}
.csparam pathc = {path}
.csparam c5v = 0.12p

.control
set noaskquit
echo "path_cell = $&pathc"

* vectors made before the first analysis outlive every plot
let fb = 400e6 * 1004 / rxt
if fset > 0
  let fb = fset
end
let ibv = 0.3 / rxt / 8
let ibmax = 4 * ibv
let ibmin = ibv / 32
let converged = 0
let step = 0
let steps = 12
let dx = 0
let rx = 0
let low = 0
let lag = 0
let lead = 0
let idd = 0
let dead = 0

if icfix > 0
  let ibv = icfix / 8
  let steps = 1
end

* Ic search on the static Rx of CCII2, the same scaling as ccii_ac; the
* X current of CCII2 is the test current and the change of the Za current
while step < steps
  alter iba = $&ibv
  alter ibb = $&ibv
  alter ib2 = $&ibv
  let dx = ibv * 8 / 100
  let low = -dx
  alter ix = $&low
  op
  let low = v(x2)
  let rx = i(vsa)
  alter ix = $&dx
  op
  let rx = (v(x2) - low) / (2 * dx + i(vsa) - rx)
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
alter ix = 0
if converged eq 0
  let dead = 1
end

if dead eq 1
  echo "dead = 1"
  echo "ic_ua = 0"
  echo "rx_ohm = $&rx"
  echo "idd_ma = 0"
  echo "idd_per_ic = 0"
  echo "fr_lag_deg = 180"
  echo "path_lag_deg = 180"
  echo "path_lag_400_deg = 180"
  echo "path_lag_800_deg = 180"
  echo "n5_lead_deg = -180"
  echo "n5_loss_deg = 0"
  echo "n5_error_deg = 180"
else
  op
  let idd = -i(vdd)

* path lag: current sunk at Z2 against V1
  ac lin 1 400e6 400e6
  let lag = -180 / pi * ph(-i(vz))
  echo "path_lag_400_deg = $&lag"
  ac lin 1 800e6 800e6
  let lag = -180 / pi * ph(-i(vz))
  echo "path_lag_800_deg = $&lag"
  ac lin 1 $&fb $&fb
  let lag = -180 / pi * ph(-i(vz))
  echo "path_lag_deg = $&lag"

* floating resistor alone: current that Za delivers into X2
  let low = -180 / pi * ph(i(vsa))
  echo "fr_lag_deg = $&low"

* second simulation: node 5 loaded by 0.12 pF leads V1 by 90 deg less the
* path lag, plus the loss lead of the admittance that node 5 sees besides
* C5, measured with V1 at rest and node 5 driven
  alter cg = 1e-21
  ac lin 1 $&fb $&fb
  let lead = 180 / pi * ph(v(n5))
  echo "n5_lead_deg = $&lead"
  alter cg = 1u
  alter v1 acmag = 0
  alter vz acmag = 1
  ac lin 1 $&fb $&fb
  let low = 180 / pi * ph(j(2 * pi * fb * c5v) * v(n5) / (-i(vz)))
  echo "n5_loss_deg = $&low"
  let low = lead - (90 - lag + low)
  echo "n5_error_deg = $&low"
  alter vz acmag = 0
  alter v1 acmag = 1

  let low = 1e6 * 8 * ibv
  echo "dead = 0"
  echo "ic_ua = $&low"
  echo "rx_ohm = $&rx"
  let low = 1e3 * idd
  echo "idd_ma = $&low"
  let low = idd / (3 * 8 * ibv)
  echo "idd_per_ic = $&low"
  echo "f_hz = $&fb"
end
.endc
.end
