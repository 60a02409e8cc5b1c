* ccii_dut_probes.sp: device figures of the schematic conveyor by @-probes into xdut
* ---------------------------------------------------------------------------
* Second simulation of the replica units of benches/ccii_op.sp and
* benches/ccii_ac.sp. The cell runs at the bias that a bench found, X open
* and Y and Z at VCM, where both benches take their device figures, and
* every unit is read on the DUT itself, as the benches did before the
* replicas. Such probes work on the schematic only. Margins are printed for
* each device (margin_x<device>), the expression inputs summed over the
* units of each member.
* ---------------------------------------------------------------------------

.param ibias_fixed=57u vcm=1.5 lz=0 path=0 mirror_units=1
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd   vdd 0 {vdd}
ib    vdd ibias {ibias_fixed}
vy    y  0  {vcm}
ix    0  x  0
rl    x  xl 1e12
vxl   xl 0  {vcm}
vz    z  0  {vcm}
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

.csparam lzc = {lz}
.csparam pathc = {path}
.csparam munits = {mirror_units}

.control
set noaskquit
op

* NMOS margins
foreach unit xmr1 xma_1 xma_2 xmc_1 xmc_2 xmc_3 xmc_4 xmc_5 xmc_6 xmc_7 xmc_8 xmr2
  let level = @n.xdut.{$unit}.nsg13_hv_nmos[vds] - @n.xdut.{$unit}.nsg13_hv_nmos[vdss]
  echo "margin_{$unit} = $&level"
end
if pathc > 0
  foreach unit xma_3 xma_4
    let level = @n.xdut.{$unit}.nsg13_hv_nmos[vds] - @n.xdut.{$unit}.nsg13_hv_nmos[vdss]
    echo "margin_{$unit} = $&level"
  end
end

* PMOS margins, the Z source by its drain-side units in ccii_lz
set pmos = ( xmp xmx_1 xmx_2 )
if pathc > 0
  set pmos = ( $pmos xmb_1 xmb_2 )
else
  set pmos = ( $pmos xmb )
end
if lzc > 0
  set pmos = ( $pmos xmzb_1 xmzb_2 xmzb_3 xmzb_4 )
else
  set pmos = ( $pmos xmz_1 xmz_2 )
end
foreach unit $pmos
  let level = @n.xdut.{$unit}.nsg13_hv_pmos[vds] - @n.xdut.{$unit}.nsg13_hv_pmos[vdss]
  echo "margin_{$unit} = $&level"
end

* HBT members
set q3 = ( xq3_1 xq3_2 xq3_3 xq3_4 )
set q4 = ( xq4_1 xq4_2 )
set q5 = ( xq5_1 xq5_2 )
if pathc > 0
  set q3 = ( xq3_1 xq3_2 )
  set q4 = ( xq4_1 )
  set q5 = ( xq5_1 )
  if munits > 1
    set q3 = ( $q3 xq3_3 xq3_4 )
    set q4 = ( $q4 xq4_2 )
    set q5 = ( $q5 xq5_2 )
  end
  if munits > 2
    set q3 = ( $q3 xq3_5 xq3_6 )
    set q4 = ( $q4 xq4_3 )
    set q5 = ( $q5 xq5_3 )
  end
  if munits > 3
    set q3 = ( $q3 xq3_7 xq3_8 )
    set q4 = ( $q4 xq4_4 )
    set q5 = ( $q5 xq5_4 )
  end
end
echo "op_ic1 = $&@q.xdut.xq1.qnpn13g2[ic]"
echo "op_ic2 = $&@q.xdut.xq2.qnpn13g2[ic]"
let sum = 0
foreach unit $q3
  let sum = sum + @q.xdut.{$unit}.qnpn13g2[ic]
end
echo "op_ic3 = $&sum"
let sum = 0
foreach unit $q4
  let sum = sum + @q.xdut.{$unit}.qnpn13g2[ic]
end
echo "op_ic4 = $&sum"
let sum = 0
foreach unit $q5
  let sum = sum + @q.xdut.{$unit}.qnpn13g2[ic]
end
echo "op_ic5 = $&sum"
echo "op_beta = $&@q.xdut.xq3_1.qnpn13g2[beta]"

* MOS output conductances
set ma = ( xma_1 xma_2 )
set mb = ( xmb )
if pathc > 0
  set ma = ( $ma xma_3 xma_4 )
  set mb = ( xmb_1 xmb_2 )
end
let sum = 0
foreach unit $ma
  let sum = sum + @n.xdut.{$unit}.nsg13_hv_nmos[gds]
end
echo "op_ga = $&sum"
let sum = 0
foreach unit $mb
  let sum = sum + @n.xdut.{$unit}.nsg13_hv_pmos[gds]
end
echo "op_gb = $&sum"
let sum = 0
foreach unit xmc_1 xmc_2 xmc_3 xmc_4 xmc_5 xmc_6 xmc_7 xmc_8
  let sum = sum + @n.xdut.{$unit}.nsg13_hv_nmos[gds]
end
echo "op_gc = $&sum"
let sum = @n.xdut.xmx_1.nsg13_hv_pmos[gds] + @n.xdut.xmx_2.nsg13_hv_pmos[gds]
echo "op_gx = $&sum"
echo "op_gr = $&@n.xdut.xmr2.nsg13_hv_nmos[gds]"

* Z source; a ccii_lz string: 1 / (rd + rs + (gm + gmb) rd rs)
let sum = 0
if lzc > 0
  foreach string 1 2 3 4
    let rd = 1 / @n.xdut.xmzb_{$string}.nsg13_hv_pmos[gds]
    let rs = 1 / @n.xdut.xmzt_{$string}.nsg13_hv_pmos[gds]
    let level = @n.xdut.xmzb_{$string}.nsg13_hv_pmos[gm] + @n.xdut.xmzb_{$string}.nsg13_hv_pmos[gmb]
    let sum = sum + 1 / (rd + rs + level * rd * rs)
  end
else
  let sum = @n.xdut.xmz_1.nsg13_hv_pmos[gds] + @n.xdut.xmz_2.nsg13_hv_pmos[gds]
end
echo "op_gz = $&sum"
.endc
.end
