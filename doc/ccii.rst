=========================
Translinear CCII+ ``ccii``
=========================

1 Design
========

The conveyor is a class-A translinear loop of npn13G2 units with HV MOS
bias. Every HBT unit is its own npn13G2 instance (Nx = 1) and runs at Ic/8
at rest, so the loop has equal current density (J1·J3 = J2·J4) and no
systematic offset. Q1 and Q3 return to VDD through NPN diodes of their own
size and current, so their collector-emitter bias is VDD − VCM at every
current. The members are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Member
     - Units
     - Connection
     - Current
   * - Q1, D1
     - 1, 1
     - base Y, emitter A, collector through D1 to VDD
     - Ic/8
   * - Q2
     - 1
     - diode at B, emitter A
     - Ic/8
   * - Q3, D3
     - 4, 4
     - base B, emitter C, collector through D3 to VDD
     - Ic/2
   * - Q4
     - 2
     - diode at X, emitter C
     - Ic/4
   * - Q5
     - 2
     - base X, emitter C, collector Z
     - Ic/4
   * - QR
     - 1
     - base B, emitter at the drain of MR2, collector at the PMOS reference
     - Ic/8

The current into ``ibias`` is Ic/8, so Ic = 8·I(ibias). It flows into the
NMOS diode MR1, which sets the A sink (MA, two units, Ic/4), the C sink (MC,
eight units, Ic) and the PMOS feed MR2 (one unit, Ic/8). MR2 draws its
current through QR from the PMOS diode MP, which sets the B source (MB, one
unit, Ic/8), the X source (MX, two units) and the Z source (MZ, two units).
Every bias device is a whole unit, so each ratio is a count of units. The
unit sizes are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Unit
     - Drain bias in use
   * - MR1, MA, MC, MR2
     - sg13_hv_nmos
     - w = 8 µm, l = 1 µm, ng = 2
     - VCM − Vbe (MR1: its own Vgs)
   * - MP, MB, MX, MZ
     - sg13_hv_pmos
     - w = 16 µm, l = 0.9 µm, ng = 2
     - VDD − VCM (MP: its own Vsg)

The loop offset is 4·Vt times the relative error between the PMOS and the
NMOS currents, because an error δ moves both I2/I1 and I4/I3 by 2·δ. The
PMOS feed therefore runs at the drain bias of the sinks that it must match
(finding R13): QR is a follower from B, so the drain of MR2 sits at
B − Vbe, which is the bias of the A and C sinks, at every corner. A plain
feed would sit at VDD − Vsg, and a cascode on MR2 referred to a diode stack
would follow a Vbe or a Vgs, both of which rise when cold while VCM − Vbe
falls. The remaining systematic offset comes from the PMOS sources, whose
drains sit at VDD − VCM against the Vsg of MP, and it reaches −2.8 mV at
slow_hot (Section 6). Wider PMOS units would lower that error and the
forward base-collector bias of QR, but they add drain capacitance on B and
X, and with it lag.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``vdd``, ``vss``
     - supply, 2.25 V to 2.75 V
   * - ``y``
     - high-impedance voltage input, biased at VCM = 1.50 V, where every row
       is measured; VCM must not fall below VDD − 1.5 V, because Q1 and Q3
       see a collector-emitter bias of VDD − VCM and the specification
       allows at most 1.5 V
   * - ``x``
     - low-impedance terminal, Vx follows Vy, Rx = 8·Vt/Ic to first order
   * - ``z``
     - current output, sinks the current driven into X (Iz = +Ix); biased
       at VCM = 1.50 V with Y, where every row is measured
   * - ``ibias``
     - current input, Ic/8, sunk by the NMOS diode MR1

2 Cells
=======

Four cells are built, two plain and two for the V1-to-V5 path. Within
each pair the loop and the bias are shared and the Z source is the only
difference, and LVS sees it, because the cells differ in their devices.
The path cells (Section 11) carry the lag levers of the path study.

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic
     - Z source
     - Use
   * - ``ccii``
     - ``cells/ccii.spice``
     - two PMOS units
     - a Z on a low-impedance node (Za of the floating resistor at X2)
   * - ``ccii_lz``
     - ``cells/ccii_lz.spice``
     - four strings of two PMOS units in series, one device of twice the
       unit's length at the unit's density
     - a Z on node 1 or node 5 (finding R15)
   * - ``ccii_p``
     - ``cells/ccii_p.spice``
     - as ``ccii``
     - CCIIa of the floating resistor, whose Z lands on X2
   * - ``ccii_p_lz``
     - ``cells/ccii_p_lz.spice``
     - as ``ccii_lz``
     - CCIIb and CCII2, whose Z lands on node 1 and node 5

Every cell is held to the same rows (Section 6), because each is a
conveyor of the oscillator. All four are signed off as schematics for now.
Their layout is not built yet, and every row below holds the schematic.

The conveyor pair check (``checks/ccii_pair.tcl``, run by ``make checks``
on ``ccii`` against ``ccii_lz`` and on ``ccii_p`` against ``ccii_p_lz``)
reads both schematics of a pair and fails when any device outside the Z source is
missing from one of them, or sits on other nets, or has other parameters.
It finds the Z source from net z over PMOS channels up to a port, so it
also fails when the W/L of the two Z sources differ by more than one part
in 10⁶ (35.56 in both, two parallel units against four strings of two
units in series). It refuses a missing file, a line that is not a known
device and a Z-source net that reaches any other device.

3 Expressions
=============

The small-signal figures of the conveyor follow from its operating point by
the expressions of this section. They are first order in 1/β and in the
output conductances of the bias devices. The reference paper (*Highly efficient current-controlled quadrature
oscillator with optimized CCII*, title translated from its Slovenian
abstract), Section 2,
gives the corresponding expressions for its MOS conveyor, but the copy of
the paper carries its Section 2 equations only as scattered symbols, so the
derivation is given here for the bipolar conveyor. The expressions are coded
in ``lib/ccii_model.tcl`` (namespace ``::felqo::ccii``). In this section β
alone is the HBT forward current gain, and the voltage gain of the conveyor
is written Vx/Vy.

Every member is built of npn13G2 units, each at Ic/8 at rest. The members
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Member
     - Units
     - Base
     - Emitter
     - Collector
     - Current
   * - Q1
     - 1
     - Y
     - A
     - NPN diode of 1 unit to VDD
     - Ic/8
   * - Q2
     - 1
     - B
     - A
     - B
     - Ic/8
   * - Q3
     - 4
     - B
     - C
     - NPN diode of 4 units to VDD
     - Ic/2
   * - Q4
     - 2
     - X
     - C
     - X
     - Ic/4
   * - Q5
     - 2
     - X
     - C
     - Z
     - Ic/4

HV NMOS sinks draw Ic/4 from A and Ic from C. HV PMOS sources deliver Ic/8
to B and Ic/4 each to X and Z. Their output conductances are ga, gc, gb, gx
and gz. Z sinks a current equal to the current into X (Iz = +Ix).

Member k has the transconductance gm_k = Ic_k/(nf·Vt), where Ic_k is the
collector current of all its units and Vt = k·T/q. Its emitter and base
resistances are those of one unit divided by its unit count. The unit
values are taken from the npn13G2 model card at Nx = 1 and are listed in
the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Forward ideality nf
     - 1.018
   * - Emitter resistance re
     - 28.52 Ω
   * - Base resistance rb (rbx + rbi)
     - 108.0 Ω (25.9 Ω + 82.1 Ω)
   * - Forward Early voltage VAF
     - 189 V

**Rx.** A test current ix into X feeds the collector of Q4 and the bases of
Q4 and Q5. Q4 and Q5 have equal unit counts and share their base-emitter
voltage, so their collector currents move together and i4 = i5 =
ix/(1 + 2/β). The C sink holds its current, so the collector current of Q3
falls by 2·i4. The base current of Q3 falls by 2·i4/β, and Q2 takes it from
the B source. Q1 and Q2 share the A sink, so Q1 gives up the same current,
and B rises by (2·i4/β)·(1/gm1 + 1/gm2). C rises with B and with the fall of
the base-emitter voltage of Q3, and X rises by that and by the rise of the
base-emitter voltage of Q4. Each base-emitter voltage carries the member's
emitter resistance and its base resistance divided by β. Because 1/gm4 and
2/gm3 are equal in this circuit and dominate, Rx is close to 2/gm4, and
Rx·Ic is nearly constant.

**α.** Z carries the collector current of Q5, which is ix/(1 + 2/β), so α =
β/(β + 2). The X source diverts a further fraction gx·Rx of the current
driven into the X pin before it reaches the conveyor, which α leaves out.

**Vx/Vy.** With X open and ideal bias, every node follows Y. An output
conductance changes the current of one member by g·v for a move v at Y, and
so moves X by g·v/gm of that member. The A sink draws ga·v more, which flows
through Q1. The B source delivers gb·v less, which comes out of Q2, and Q1
makes it up as well because the A sink holds its current. The C sink draws
gc·v more and Q4 and Q5 each lose gx·v (Q5 copies Q4), so Q3 carries
(gc + 2·gx)·v more. The loss of the X source comes out of Q4. The PMOS
reference is fed through the follower QR from B (Section 1), so a move at
B moves the drain of MR2, and its output conductance gr raises the
reference current by gr·v. The B source then gains gr·v and the X and Z
sources 2·gr·v each, which offsets part of the losses above.

**Ry.** Y drives the base of Q1. B follows A, so the emitter of Q1 sees the
B source through Q2 as well as the A sink, and the reference feed takes gr
back, so the load at A is ga + gb − gr.

**Rz.** Z sees the Z source in parallel with the collector of Q5, whose
output conductance is Ic5/VAF.

The expressions are listed in the following table. The last column gives
their values at the test point of ``tests/test_ccii_model.tcl``: 27 °C,
Ic1 = Ic2 = 37.5 µA, Ic3 = 150 µA, Ic4 = Ic5 = 75 µA, β = 700, ga = 20 µS,
gb = 2 µS, gc = 80 µS, gx = gz = 4 µS, gr = 0 and the unit values above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Expression
     - Test point
   * - Rx
     - [1/gm4 + re4 + rb4/β + 2/gm3 + 2·re3 + 2·rb3/β + 2·(1/gm1 + 1/gm2)/β] / (1 + 2/β)
     - 732.7 Ω
   * - α
     - β/(β + 2)
     - 0.99715
   * - Vx/Vy, X open
     - 1 − (ga + b)/gm1 − b/gm2 − (gc + 2·x)/gm3 − x/gm4, with b = gb − gr and x = gx − 2·gr
     - 0.96630
   * - Ry
     - β·[1/gm1 + 1/(ga + gb − gr)]
     - 32.31 MΩ
   * - Rz
     - 1/(gz + Ic5/VAF)
     - 227.4 kΩ

The test requires each coded expression to agree with a hand calculation
within 0.1%. It also checks that Rx follows a swapped Q3 and Q4 split and
that Rx falls to about half when every current is doubled, and it checks
the gain and Ry with gr = 1 µS against their own hand values.

4 Oscillator relations
======================

The oscillator of the reference paper, Section 4, is built of three
conveyors, with C1 on node 1 and C5 on node 5. Its characteristic equation
is s²·C1·C5 + s·C5·(1/R4 − 1/R2) + 1/(R4·Rx3) = 0. R2 and R4 include the X
resistances of the conveyors that drive them, so they stand for R2 + Rx1
and R4 + Rx2. The relations that follow from the equation are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Relation
     - Expression
     - Procedure
   * - Coefficients of s², s and 1
     - C1·C5, C5·(1/R4 − 1/R2), 1/(R4·Rx3)
     - ``characteristic``
   * - Growth
     - R2 < R4
     - ``oscillates``
   * - Frequency
     - f0 = 1/(2π·sqrt(C1·C5·R4·Rx3))
     - ``f0``
   * - Amplitude ratio V5/V1 at f0 (magnitudes)
     - sqrt(C1·Rx3/(C5·R4))
     - ``amplitude_ratio``

The amplitude grows only when R2 < R4. At R2 = R4 the damping term vanishes
and the amplitude neither grows nor decays, so ``oscillates`` returns 0
there. The amplitude ratio is 1 when C1·Rx3 = C5·R4, for example at
C1/C5 = 2 and R4/Rx3 = 2.

The frequency relation gives 884.2 MHz for C1 = C5 = 0.3 pF and R4 = Rx3 =
600 Ω. The reference paper, Section 5, reports a simulated 625 MHz for its
voltage-mode oscillator with these capacitors and 600 Ω for R2 and R4 in
0.18 µm CMOS. It gives the bias current of CCII3 for that run (230 µA), not
Rx3. The two figures are given for comparison, and neither is a pass mark.

5 Benches
=========

Two decks measure the conveyor. Each finds the bias first: it sets
I(ibias), measures the static Rx from two operating points with ±Ic/100
driven into X, and scales the bias by Rx/target until Rx is within 0.1% of
``rx_target`` (12 passes at most, the bias held between 1/32 and 4 times
its first guess of 0.3 V/rx_target). A parameter ``ic_fixed`` sets Ic
directly and skips the search. Y and Z sit at VCM = 1.50 V.

Each cell has its own pair of decks, ``ccii_op.sp`` and ``ccii_ac.sp``
for ``ccii``, ``ccii_lz_op.sp`` and ``ccii_lz_ac.sp`` and so on, because
``signoff`` holds a row to the layout of every cell that its deck names.
Each deck names one cell and sets ``lz`` and ``path`` for it, and includes
the body that all four share (``benches/ccii_op.inc`` and
``benches/ccii_ac.inc``). The path cells hold other unit counts, so the
decks print the unit count of each loop member (``units_q1`` to
``units_q5``), which the post hands to the expressions. The path decks take
``mirror_units``, the Q4 and Q5 units of a path cell (1 in ``ccii_p``), for
the unit study of Section 14.

The device figures (Vds − Vdsat, Ic, β, output conductances) are read on
replica units in the bench, one a member at the unit size of its cell,
whose terminals copy the cell's nets through voltage-controlled sources, so
that no node of the cell is loaded. An extracted cell renumbers its
devices, so an @-probe into the cell would void the run on the layout.
The copies idle at a fixed forward bias and reach the cell's voltages in a
final sweep. The replicas agree with @-probes of every unit of the
schematic within 1 µV and 1e-5 relative on all four cells
(``tests/test_ccii.tcl``, deck ``tests/cases/ccii_dut_probes.sp``). The
decks of ``ccii`` shunt every node by 10 GΩ, because some mismatch samples
of the extracted cell find no operating point at its shorted dummy units
without it.

``benches/ccii_op.sp`` prints the offset \|Vx − Vy| with X open, the
collector-emitter and base-collector bias of every HBT member, Vds − Vdsat
of every bias unit, the supply current with the bias input (``idd_ma``,
from VDD, which also feeds ``ibias``), and the Z current with X held at VCM
(``iz_error_ua``, positive into Z), which is the Z error current of finding
R20. ``benches/ccii_ac.sp`` prints Rx, α (Iz/Ix with Z held), the voltage
gain Vx/Vy with X open (``beta``), Ry and Rz, each from two operating
points, and the lags from AC analyses, as listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``lag_fol_400_deg``, ``lag_fol_800_deg``
     - −phase of Vx/Vy, X loaded by 2·rx_target to VCM
   * - ``lag_mir_400_deg``, ``lag_mir_800_deg``
     - −phase of Iz/Ix, Z at AC ground
   * - ``lag_c3_400_deg``, ``lag_c3_800_deg``
     - −phase of the Z current delivered per Vy, X returned to VCM through
       1 kΩ in parallel with 3.5 pF (finding R16)
   * - ``lag_fol_deg``, ``lag_mir_deg``
     - the same at the band frequency 400 MHz·1004 Ω/rx_target, which is
       400 MHz at 1004 Ω and 800 MHz at 502 Ω
   * - ``rz_800_ohm``
     - 1/Re(Iz/Vz) at 800 MHz, X open

The figures at 1 MHz are taken from two operating points, because the
npn13G2 model self-heats and ngspice's AC analysis gives its thermal term
with the wrong sign. The study deck ``benches/study/hbt_thermal_ac.sp``
shows it on one unit at 72 µA: the static output conductance is 2.70 µS and
the AC one −1.41 µS at 1 Hz, while with self-heating off both are 0.535 µS
(``make study``). The thermal pole of a unit (rth·cth) lies near 33 MHz, so
the static slope is the 1 MHz figure. The lags at 400 MHz and above lie far
above that pole.

``benches/ccii_post.tcl`` reads each run's log. For ``ccii_op`` it prints
the largest collector-emitter bias (``vce_max_v``), the largest forward
base-collector bias (``vbc_max_v``) and the smallest bias margin
(``margin_min_v``). The deck prints ``long_z``, which tells the post how
many Z-source margins to expect: one member in ``ccii``, four strings in
``ccii_lz``. A string of ``ccii_lz`` counts as one long device, so its
margin is that of the drain-side unit, and the unit at VDD, which runs in
triode by design, has none. In ``ccii_ac`` the Z-source conductance of a
string is 1/(rd + rs + (gm + gmb)·rd·rs), with rd and rs the output
resistances of the drain-side and the VDD-side unit. For ``ccii_ac`` it prints the expressions of Section 3
at the simulated operating point (member currents, β of a Q3 unit, the
output conductances and the temperature) and ``rx_ratio``, the simulated Rx
over the expression's. The expressions take the unit re and rb of the
run's HBT corner (``SIGNOFF_HBT``), scaled by the factors of the kit's
corner sections (re by 1.27 at wcs and 0.73 at bcs, rb by 1.12 and 0.88). A
missing log, a missing figure, a figure that is not a number, or a missing
temperature or HBT corner ends the post with exit status 1, and
``signoff`` then fails the run.

A conveyor is dead when the search cannot reach its Rx, when α at the
found bias is below 0.5, or when the offset with X open exceeds 100 mV (a
conveyor that is biased but saturated). A dead conveyor runs no further
analysis. ``ccii_ac`` prints α = 0, gain 0 and every lag as 180°, and
``ccii_op`` prints an offset of 1000 mV and an Ic of 0, and the post prints
a VCE of 99 V and a margin of −1 V. Every row then fails with a number,
never with a failed measure. ``tests/test_ccii.tcl`` runs both decks on a
copy of the cell whose sinks and PMOS feed are cut from ``ibias``, and
``ccii_op`` at 0.8 V and 1.4 V of supply, and checks these numbers. It also
runs both decks at tt and 502 Ω and checks the found Ic, α, the gain, the
Rx ratio and the sense of the lags, runs ``ccii_op`` on ``ccii_lz`` for
the four string margins, and runs both decks on ``ccii_p`` for its own
bias units and unit counts. For the figures that the post computes
(VCE, margin and Rx ratio) it checks that a value just past each limit of
``signoff/qosc.toml`` comes out past it, that the worst device is picked
with the worst value first and last, and that each missing or garbled input
is refused.

6 Rows and results
==================

The project's rows on the conveyor are in ``signoff/qosc.toml``. Each runs
at both band points (``at = {rx_target = [1004, 502]}``), because the
conveyors of the V1-to-V5 path need Rx = 1004 Ω at 400 MHz and 502 Ω at
800 MHz (architecture, Section 5.6), and each bench finds the Ic that gives
that Rx at its corner. The rows are listed in the following table, with
the worst value on the schematic from ``make characterise`` on cf55751
(the same values as in the whole ``signoff run``), except the two mismatch
rows, whose draws changed when the decks came to name the path cells
(Section 9).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Reason
     - Worst on the schematic
   * - ``ccii_offset_mv``
     - ``ccii_op.offset_mv``
     - at most 5 mV
     - half of the 10 mV output DC level rule, the other half for mismatch
       of the path
     - 2.84 mV, slow_hot, 502 Ω
   * - ``ccii_vce_max_v``
     - ``ccii_op.vce_max_v``
     - at most 1.5 V
     - the HBT collector-emitter rule of the specification
     - 1.250 V, fast_cold
   * - ``ccii_margin_v``
     - ``ccii_op.margin_min_v``
     - at least 0.1 V
     - every bias device in saturation with room for the ±0.05 V swing
     - 0.369 V, slow_hot, 502 Ω
   * - ``ccii_alpha``
     - ``ccii_ac.alpha``
     - 0.98 to 1.02
     - the amplitude ratio follows √(αa·α2/α3), so 2% of α is 0.1 dB
     - 0.9898, slow_hot, 502 Ω
   * - ``ccii_beta``
     - ``ccii_ac.beta``
     - 0.98 to 1.02
     - the follower gain enters the loop gain and the floating resistor
     - 0.9930, slow_hot, 502 Ω
   * - ``ccii_rx_ratio``
     - ``ccii_ac.rx_ratio``
     - 0.9 to 1.1
     - ITUNE is set from the expression's Rx·Ic, so a 10% error is a 10%
       frequency error
     - 0.989 at fast_cold, 1.013 at slow_hot, both 502 Ω
   * - ``ccii_offset_mc_mv``
     - ``ccii_op.offset_mv``, 40 samples at tt
     - at most 5 mV
     - as ``ccii_offset_mv``
     - missed: 13.0 mV (Section 9)
   * - ``ccii_alpha_mc``
     - ``ccii_ac.alpha``, 40 samples at tt
     - 0.98 to 1.02
     - as ``ccii_alpha``
     - missed: 0.812 to 1.212 (Section 9)
   * - ``ccii_follower_lag_deg`` (stretch)
     - ``ccii_ac.lag_fol_deg``
     - at most 3°
     - per-conveyor target of finding R11
     - missed: 10.64°, slow_hot, 400 MHz
   * - ``ccii_mirror_lag_deg`` (stretch)
     - ``ccii_ac.lag_mir_deg``
     - at most 1.5°
     - per-conveyor target of finding R11
     - missed: 4.40°, slow_hot, 800 MHz

Each row has a twin for ``ccii_lz`` (``ccii_lz_offset_mv`` and so on, with
``cell = "ccii_lz"`` on the decks of ``ccii_lz``), with the same figure and limit. The
``ccii_lz`` rows are listed in the following table, with the worst value on
the schematic from the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst on the schematic
     - Against ``ccii``
   * - ``ccii_lz_offset_mv``
     - 2.84 mV, slow_hot, 502 Ω
     - the same, because Z is held
   * - ``ccii_lz_vce_max_v``
     - 1.250 V, fast_cold
     - the same
   * - ``ccii_lz_margin_v``
     - 0.341 V, slow_hot, 502 Ω, on the Z strings
     - 0.028 V less
   * - ``ccii_lz_alpha``
     - 0.9898, slow_hot, 502 Ω
     - the same within 10⁻⁶
   * - ``ccii_lz_beta``
     - 0.9930, slow_hot, 502 Ω
     - the same
   * - ``ccii_lz_rx_ratio``
     - 0.989 at fast_cold, 1.013 at slow_hot, both 502 Ω
     - the same
   * - ``ccii_lz_offset_mc_mv``
     - missed: 12.6 mV
     - another draw of the same loop (Section 9)
   * - ``ccii_lz_alpha_mc``
     - missed: 0.806 to 1.206
     - another draw of the same mirror (Section 9)
   * - ``ccii_lz_follower_lag_deg`` (stretch)
     - missed: 10.25°, slow_hot, 400 MHz
     - 0.16° to 0.40° less
   * - ``ccii_lz_mirror_lag_deg`` (stretch)
     - missed: 4.54°, slow_hot, 800 MHz
     - 0.13° to 0.14° more

The loop and the bias of the two cells are alike, so the rows that do not
look at Z agree to the printed digit. The long Z strings add drain
capacitance at Z, which moves the mirror lag, and their VDD-side units
take part of the PMOS headroom, which lowers the Z margin. The follower lag
falls because the eight Z units double the gate area on the PMOS gate line
(12 units against 6), which filters the B signal that QR carries into that
line (Section 11). A copy of ``ccii`` with 0.4 pF added from the gate line
to VDD shows the same trend, 9.42° against 9.94° at tt and 400 MHz (one
``signoff sim`` run of ``ccii_ac`` on a scratch copy of cf55751, not
committed). Filtering the gate line is one of the levers of the path lag
study.

``ccii_p`` and ``ccii_p_lz`` have the same twins (``ccii_p_offset_mv``
and so on, with ``path = 1``), whose figures are in Section 11.

Every row stands in ``signoff/pending`` while the cells have no layout. The
two mismatch rows and the two lag rows of each cell are also missed on the
schematic, and their pending rows give the best figure. The unit counts that set the
mismatch and the lag levers belong to the path lag study, which weighs lag
against matching.

7 Characterisation against Ic
=============================

The figures below are from ``make characterise`` on 11da766, at tt with Ic
set by ``ic_fixed`` (Ic = 8·I(ibias)). The member currents that the
expressions use are the simulated ones. They run about 2% below the nominal
ratio, because the NMOS diode sits at its Vgs and the sinks at VCM − Vbe.
The follower lag is taken with a load of 2008 Ω. The static figures are
listed in the following table, simulated beside the expression.

.. list-table::
   :header-rows: 1

   * - Ic (µA)
     - Rx (Ω)
     - Rx, expression (Ω)
     - α
     - α, expression
     - Vx/Vy
     - Vx/Vy, expression
     - Ry (MΩ)
     - Ry, expression (MΩ)
     - Rz (kΩ)
     - Rz, expression (kΩ)
   * - 100
     - 2149.4
     - 2146.0
     - 0.99616
     - 0.99739
     - 0.99776
     - 0.99857
     - 327
     - 495
     - 1628
     - 2086
   * - 200
     - 1098.7
     - 1096.4
     - 0.99596
     - 0.99745
     - 0.99749
     - 0.99867
     - 199
     - 292
     - 702
     - 1106
   * - 300
     - 745.5
     - 743.7
     - 0.99570
     - 0.99748
     - 0.99713
     - 0.99868
     - 147
     - 210
     - 404
     - 741
   * - 500
     - 461.4
     - 460.1
     - 0.99512
     - 0.99750
     - 0.99633
     - 0.99859
     - 97.2
     - 130
     - 190
     - 424
   * - 700
     - 339.2
     - 338.1
     - 0.99450
     - 0.99751
     - 0.99544
     - 0.99841
     - 70.1
     - 88.4
     - 111
     - 277

Rx agrees with its expression within 0.4%, and Rx·Ic rises from 0.215 V
to 0.237 V over the sweep (8·Vt is 0.207 V). α and the gain fall short of
their expressions by 0.1% to 0.3%, which is the Early effect and the
self-heating of the HBTs that the expressions leave out. The same terms set
Ry and Rz, where the expressions hold only the bias conductances and the
Early voltage: the static Rz carries the thermal output conductance of Q5,
and the reference feed cancels about half of the A load, so Q1's own output
conductance counts in Ry as much as the bias does. At 800 MHz, above the thermal pole, Rz of ``ccii`` is
127 kΩ to 246 kΩ over the sweep (``rz_800_ohm``). The static Rz of
``ccii_lz`` at the same five currents is 2128, 869, 488, 224 and 131 kΩ
(``make characterise`` on cf55751, its runs with ``lz = 1``).

The lags are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Ic (µA)
     - Follower, 400 MHz
     - Follower, 800 MHz
     - Mirror, 400 MHz
     - Mirror, 800 MHz
     - Supply (mA)
     - Offset (mV)
     - Margin (V)
   * - 100
     - 18.08°
     - 32.63°
     - 7.81°
     - 16.35°
     - 0.150
     - −0.16
     - 0.589
   * - 200
     - 10.63°
     - 18.43°
     - 4.06°
     - 8.23°
     - 0.297
     - −0.25
     - 0.528
   * - 300
     - 8.05°
     - 13.23°
     - 2.81°
     - 5.65°
     - 0.444
     - −0.30
     - 0.484
   * - 500
     - 5.95°
     - 8.98°
     - 1.80°
     - 3.60°
     - 0.737
     - −0.36
     - 0.418
   * - 700
     - 5.05°
     - 7.18°
     - 1.37°
     - 2.73°
     - 1.027
     - −0.43
     - 0.366

8 Band points at each corner
============================

The figures below are from ``make characterise`` on 11da766, each at the
Ic that its corner needs for the band point. The 400 MHz point is Rx =
1004 Ω and its lags are read at 400 MHz, and the 800 MHz point is Rx =
502 Ω with lags at 800 MHz. They are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner, point
     - Ic (µA)
     - Rx·Ic (V)
     - Rx ratio
     - α
     - Vx/Vy
     - Follower lag
     - Mirror lag
     - CCII3 lag
     - Offset (mV)
     - Supply (mA)
   * - tt, 400 MHz
     - 219.8
     - 0.221
     - 1.002
     - 0.9959
     - 0.9974
     - 9.94°
     - 3.72°
     - 3.47°
     - −0.26
     - 0.326
   * - tt, 800 MHz
     - 456.6
     - 0.229
     - 1.003
     - 0.9953
     - 0.9965
     - 9.45°
     - 3.89°
     - 3.36°
     - −0.35
     - 0.673
   * - slow_hot, 400 MHz
     - 268.5
     - 0.269
     - 1.013
     - 0.9915
     - 0.9959
     - 10.64°
     - 4.14°
     - 4.32°
     - −2.17
     - 0.399
   * - slow_hot, 800 MHz
     - 564.3
     - 0.283
     - 1.013
     - 0.9898
     - 0.9930
     - 10.40°
     - 4.40°
     - 4.45°
     - −2.84
     - 0.831
   * - fast_cold, 400 MHz
     - 167.2
     - 0.168
     - 0.989
     - 0.9981
     - 0.9980
     - 9.25°
     - 3.36°
     - 2.64°
     - +0.60
     - 0.248
   * - fast_cold, 800 MHz
     - 343.3
     - 0.172
     - 0.989
     - 0.9976
     - 0.9975
     - 8.74°
     - 3.50°
     - 2.47°
     - +0.64
     - 0.506

The lags at the other frequency of each point, and the Z figures, are
listed in the following table, with Ry. The ``ccii_lz`` columns come from
its own runs (``lz = 1``) of ``make characterise`` on cf55751 at the same
Ic, and repeat the figures that 11da766 took from a second instance beside
``ccii``. The Z loss lead on node 5 is
atan(1/(ω·C5·Rz)), so with C5 = 0.12 pF an Rz of 129 kΩ at 800 MHz is a
lead of 0.74°.

.. list-table::
   :header-rows: 1

   * - Corner, point
     - Follower lag, other band edge
     - Mirror lag, other band edge
     - Ry (MΩ)
     - Rz static, ``ccii`` (kΩ)
     - Rz static, ``ccii_lz`` (kΩ)
     - Rz at 800 MHz, ``ccii`` (kΩ)
     - Rz at 800 MHz, ``ccii_lz`` (kΩ)
   * - tt, 400 MHz
     - 17.04° at 800 MHz
     - 7.53° at 800 MHz
     - 186
     - 620
     - 762
     - 219
     - −1118
   * - tt, 800 MHz
     - 6.11° at 400 MHz
     - 1.95° at 400 MHz
     - 105
     - 218
     - 258
     - 249
     - −1148
   * - slow_hot, 400 MHz
     - 18.48° at 800 MHz
     - 8.39° at 800 MHz
     - 93.5
     - 414
     - 566
     - 165
     - 1142
   * - slow_hot, 800 MHz
     - 6.58° at 400 MHz
     - 2.20° at 400 MHz
     - 39.1
     - 122
     - 173
     - 129
     - 465
   * - fast_cold, 400 MHz
     - 15.80° at 800 MHz
     - 6.78° at 800 MHz
     - 94.0
     - 831
     - 996
     - 270
     - −448
   * - fast_cold, 800 MHz
     - 5.70° at 400 MHz
     - 1.75° at 400 MHz
     - 52.7
     - 306
     - 345
     - 344
     - −452

``ccii_lz`` keeps the node-5 lead at 800 MHz within ±0.21° over the three
corners, against 0.28° to 0.74° for ``ccii``. Its Z shows a small negative
conductance at 800 MHz at tt and fast_cold (0.9 µS and 2.2 µS), which the
oscillator sees as a growth term of under 0.4% of ω·C5.

The largest collector-emitter bias is 1.250 V (Q1 and Q3 at fast_cold,
2.75 V), and the largest forward base-collector bias is 0.44 V on QR at
slow_hot and 800 MHz, where node pg sits near 1.06 V (the Vsg of MP is
1.19 V). QR
carries only the feed current there. The smallest bias margin is 0.369 V,
on the PMOS sources at slow_hot and 800 MHz.

9 Mismatch
==========

The mismatch rows of every cell run 40 samples at tt (seeds 1 to 40, the
kit's mismatch sections), each sample with its own search. The figures
below are from one ``signoff sim signoff/qosc.toml ccii_op ccii_ac
ccii_path --schematic`` with the decks and cells of commit d15f066, the
same as in the sign-off run, and are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure, 40 samples
     - ``ccii``, 1004 Ω
     - ``ccii``, 502 Ω
     - ``ccii_lz``, 1004 Ω
     - ``ccii_lz``, 502 Ω
   * - offset Vx − Vy, mean and σ
     - −0.50 mV, 5.11 mV
     - −0.46 mV, 5.07 mV
     - +0.65 mV, 5.36 mV
     - +0.74 mV, 5.29 mV
   * - offset, worst
     - −12.71 mV
     - −12.98 mV
     - −12.54 mV
     - −12.61 mV
   * - α, mean and σ
     - 0.990, 0.091
     - 0.989, 0.091
     - 1.007, 0.107
     - 1.006, 0.107
   * - α, range
     - 0.813 to 1.212
     - 0.812 to 1.211
     - 0.806 to 1.206
     - 0.806 to 1.205
   * - Z error current, σ and worst
     - 5.91 µA, +14.5 µA
     - 11.79 µA, +28.7 µA
     - 6.06 µA, +14.4 µA
     - 12.23 µA, +28.6 µA
   * - Ic found, range
     - 203 to 250 µA
     - 422 to 521 µA
     - 198 to 247 µA
     - 413 to 515 µA

The path cells are listed in the following table, from the same run.

.. list-table::
   :header-rows: 1

   * - Figure, 40 samples
     - ``ccii_p``, 1004 Ω
     - ``ccii_p``, 502 Ω
     - ``ccii_p_lz``, 1004 Ω
     - ``ccii_p_lz``, 502 Ω
   * - offset Vx − Vy, mean and σ
     - +0.40 mV, 8.07 mV
     - +0.97 mV, 7.67 mV
     - +1.51 mV, 7.38 mV
     - +1.50 mV, 7.20 mV
   * - offset, worst
     - +23.01 mV
     - +19.19 mV
     - +18.32 mV
     - +17.70 mV
   * - α, mean and σ
     - 1.024, 0.121
     - 1.023, 0.121
     - 1.017, 0.148
     - 1.016, 0.147
   * - α, range
     - 0.758 to 1.232
     - 0.758 to 1.230
     - 0.672 to 1.445
     - 0.671 to 1.440
   * - Z error current, σ and worst
     - 8.07 µA, −21.8 µA
     - 14.73 µA, −35.7 µA
     - 7.94 µA, +21.1 µA
     - 16.09 µA, +43.7 µA
   * - Ic found, range
     - 201 to 298 µA
     - 445 to 631 µA
     - 202 to 304 µA
     - 429 to 683 µA

The two cells of each pair hold the same loop, so their spreads are two
draws of one distribution. The values that a seed draws for a device
depend on the cells that the deck names, and the decks now name all four
cells, so ``ccii`` and ``ccii_lz`` draw other sets than on cf55751 (σ 5.04
and 5.21 mV there).

The spread comes from the HBTs. The kit draws one area value for each
npn13G2 instance, and Q1 and Q2 are one unit each and Q4 and Q5 two units
each, so the loop offset and the mirror gain carry the full spread of one
or two units. The architecture's sketch gave 5.6 mV σ for the offset and
0.8 to 1.0 dB for each two-plus-two mirror, which these figures repeat. The
Z error current is about the offset over Rx, because the offset moves the
X current when X is held. Meeting 5 mV and 2% over 40 samples needs more
units in the loop and the mirror, and each unit adds lag. The path cells
hold fewer units (one-unit Q4 and Q5), so their spreads are wider, and the
count is chosen from the table of lag against spread in Section 14.

10 Supply current and tuning range
==================================

A conveyor draws 1.47 to 1.50 times Ic from VDD, the bias input included
(0.25·Ic of it is the input and the PMOS reference). At the 800 MHz point
that is 0.673 mA at tt, 0.831 mA at slow_hot and 0.506 mA at fast_cold
(Section 8).

Rx·Ic at slow_hot is 0.269 V at 1004 Ω and 0.283 V at 502 Ω. The plan's
design point assumed 0.31 V, so the slow_hot 800 MHz point needs 564 µA in
a path conveyor, not the 618 µA of the plan. Over the three corners the
Ic of a path conveyor runs from 167 µA (fast_cold, 400 MHz) to 564 µA
(slow_hot, 800 MHz), a range of 3.4:1 against the plan's 4.5:1, before the
capacitance corners and any remedy of the amplitude ratio widen it. ITUNE
is to be set from these figures on the extracted cell.

11 Path conveyor ``ccii_p``
===========================

The three conveyors of the V1-to-V5 path (CCIIa and CCIIb of the floating
resistor, and CCII2) decide the I/Q phase, so they carry the lag levers of
the plan (architecture, Section 5.6). ``ccii_p`` and ``ccii_p_lz`` keep the
topology, the ports and the feed of the PMOS reference through QR, and
differ from ``ccii`` and ``ccii_lz`` as listed in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - ``ccii``
     - ``ccii_p``
     - Effect
   * - current of Q1 and Q2
     - Ic/8 each (A sink of two units)
     - Ic/4 each (A sink of four units, B source of two)
     - the follower's inner nodes A and B run at twice the current
   * - HBT units (Q1, Q2, Q3, Q4, Q5)
     - 1, 1, 4, 2, 2 at Ic/8 a unit
     - 1, 1, 2, 1, 1 at Ic/4 a unit
     - half the junction capacitance on B and X for the same current
   * - NMOS unit
     - w = 8 µm, l = 1 µm, ng = 2
     - w = 2 µm, l = 0.5 µm, ng = 2
     - one eighth of the drain area on A and C
   * - gate lines
     - one line each for the sinks and the sources
     - each member (A, C, MR2, B, X, Z) fed through its own rppd of about
       20 kΩ (w = 0.5 µm, l = 38 µm) with a 50 fF MIM (5.8 µm square) to
       its rail
     - the signal on one member's drain no longer reaches the others
       through their gate-drain capacitance
   * - PMOS unit
     - w = 16 µm, l = 0.9 µm, ng = 2
     - the same
     - narrower sources cut the lag but raise the loop offset at slow_hot
       (Section 13)

Every HBT unit of ``ccii_p`` runs at Ic/4, so J1·J3 = J2·J4 holds and the
emitter and base drops cancel around the loop as well. Units at unequal
current (Q1 of two units with Q2, Q3, Q4 and Q5 of one) leave re·Ic/8 in
the loop, 2.4 mV at slow_hot, and that variant came out at −4.9 mV
(Section 13). Q4 and Q5 of one unit each leave the output mirror without
a shared centroid (finding R18). The plan allows this for a path
conveyor, with the mirror left out of the centroid groups and the
halving fault made on CCII3, which keeps the two-unit mirror of ``ccii``.

The figures of ``ccii_p`` on its rows are listed in the following table,
from one ``signoff sim signoff/qosc.toml ccii_op ccii_ac ccii_path
--schematic`` with the decks and cells of commit d15f066 (the same as in
the sign-off run). ``ccii_p_lz`` gives the same figures within the last
printed digit, except in the mismatch rows, whose draws differ.

.. list-table::
   :header-rows: 1

   * - Row
     - ``ccii_p``, worst on the schematic
     - ``ccii``
   * - offset
     - 1.92 mV, slow_hot, 502 Ω
     - 2.84 mV
   * - VCE
     - 1.250 V, fast_cold
     - 1.250 V
   * - margin
     - 0.286 V, slow_hot, 502 Ω
     - 0.369 V
   * - α
     - 0.9877 to 0.9975
     - 0.9898 to 0.9981
   * - Vx/Vy
     - 0.9880 to 0.9973
     - 0.9930 to 0.9980
   * - Rx ratio
     - 0.985 to 1.010
     - 0.989 to 1.013
   * - offset, 40 samples
     - missed: σ 7.7 mV, worst +19.2 mV (502 Ω)
     - σ 5.1 mV, worst −13.0 mV
   * - α, 40 samples
     - missed: σ 0.121, 0.758 to 1.230 (502 Ω)
     - σ 0.091, 0.812 to 1.211
   * - follower lag (stretch)
     - missed: 4.11° to 4.97°
     - 8.74° to 10.64°
   * - mirror lag (stretch)
     - missed: 2.38° to 3.06°
     - 3.36° to 4.40°

The shorter NMOS units lower Vx/Vy through the output conductance of the
A and C sinks, and the higher current density of the units lowers the
margin of the B source, both within their rows. The mismatch rows get
worse, because the loop and the mirror hold fewer units (Section 14).

12 Path bench
=============

``benches/ccii_path.sp`` builds the path of the oscillator around three
conveyors. CCIIa and CCIIb form the floating resistor, with Ya and Zb on
node 1 and Yb and Za on X2, the X of CCII2, whose Y sits at VCM. V1 drives
node 1 with DC at VCM, and node 5 is an AC ground at VCM (a 1 µF
capacitor, with 1 H to VCM for DC). The path lag is the phase by which the
current sunk at Z2 lags V1 (``path_lag_deg``). With ``path = 1`` CCIIa is
``ccii_p`` and CCIIb and CCII2 are ``ccii_p_lz``, and otherwise they are
``ccii`` and ``ccii_lz``. The three conveyors run at one Ic, which the
bench finds on the static Rx of CCII2 as ``ccii_ac`` does (finding R19).
The Rx is the change of V(X2) over the change of the current into X2,
which is the test current and the change of the current that Za delivers.
The figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``path_lag_deg``
     - −phase of the Z2 current against V1, at the band frequency
       400 MHz·1004 Ω/rx_target, or at ``freq`` where it is set
   * - ``path_lag_400_deg``, ``path_lag_800_deg``
     - the same at 400 MHz and 800 MHz
   * - ``fr_lag_deg``
     - −phase of the current that Za delivers into X2, the floating
       resistor alone
   * - ``n5_lead_deg``, ``n5_loss_deg``, ``n5_error_deg``
     - the second simulation (below)
   * - ``ic_ua``, ``idd_ma``, ``idd_per_ic``
     - Ic of each conveyor, the supply current of the three with their
       bias inputs, and that current over 3·Ic

The second simulation checks the sign and the size of the lag. With the
AC ground replaced by 0.12 pF, KCL at node 5 gives V5 = −Iz2/(jωC5 + Y),
where Y is everything else that node 5 sees (the output of Z2 and the DC
return). The bench measures Y with V1 at rest and node 5 driven, and
prints its loss lead ``n5_loss_deg``, the phase of jωC5/(jωC5 + Y). V5
must then lead V1 by 90° less the path lag plus that loss lead.
``n5_error_deg`` is the difference, and it is below 2·10⁻⁵° at every
point of the run below, while the loss lead is 0.2° to 1.2°. A lag of the
wrong sign or of twice its size would miss by the lag itself, 3° or more.
``tests/test_ccii.tcl`` holds the path cells to this at tt and 502 Ω.

The node of every operating point is given 10 GΩ to ground
(``rshunt``), about 0.15 nA, without which the operating point of some
corners and variants did not converge from scratch.

The path lag of the path cells is listed in the following table, from the
same ``signoff sim`` run as Section 11. The 400 MHz point is 1004 Ω, the
800 MHz point 502 Ω, and the crossings of finding R14 are 452 Ω and
552 Ω at 800 MHz, where the MIM of C1 and C5 is 10% above or below its
corner while the devices keep theirs.

.. list-table::
   :header-rows: 1

   * - Corner
     - 400 MHz, 1004 Ω
     - 800 MHz, 502 Ω
     - 800 MHz, 452 Ω
     - 800 MHz, 552 Ω
     - Floating resistor at 800 MHz
     - Ic at 800 MHz
   * - tt
     - 3.80°
     - 3.95°
     - 3.62°
     - 4.28°
     - 0.96°
     - 503 µA
   * - slow_hot
     - 4.21°
     - 4.60°
     - 4.27°
     - 4.95°
     - 1.21°
     - 638 µA
   * - fast_cold
     - 3.49°
     - 3.50°
     - 3.19°
     - 3.81°
     - 0.81°
     - 367 µA

The rows ``path_lag_deg`` (both band points) and ``path_lag_crossing_deg``
(both crossings) hold 4° at every corner. Both are missed at slow_hot, by
0.21° to 0.60° at the band points and by 0.27° to 0.95° at the crossings,
and at tt at 552 Ω by 0.28°. Most of the lag is the mirror of CCII2: the
floating resistor alone lags 0.81° to 1.21° at 800 MHz. The stretch row
``path_lag_plain_deg`` keeps the plain cells on the same bench for
comparison, at 8.32° to 10.45°, of which the floating resistor is 4.41°
to 5.58°.

The supply current of one conveyor at the 800 MHz point, its bias input
included, is listed in the following table, from ``ccii_op`` in the same
run (``idd_ma``, ``idd_per_ic`` and ``ic_ua``).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ccii_p``
     - ``ccii``
   * - tt
     - 0.835 mA (1.659·Ic, Ic = 503 µA)
     - 0.673 mA (1.474·Ic, Ic = 457 µA)
   * - slow_hot
     - 1.045 mA (1.636·Ic, Ic = 639 µA)
     - 0.831 mA (1.473·Ic, Ic = 564 µA)
   * - fast_cold
     - 0.615 mA (1.676·Ic, Ic = 367 µA)
     - 0.506 mA (1.473·Ic, Ic = 343 µA)

The path cell draws 22% to 26% more, because the A branch doubles and
the denser units need 7% to 13% more Ic for the same Rx (their re and rb
are divided by fewer units).

13 Path lag study
=================

The path variant was found by trying the levers of the plan one at a time
and together. Each attempt is a variant of the path pair, run on the path
bench at the three corners (band points and crossings) and on a copy of
``ccii_ac`` without its device probes at 502 Ω, which also printed the
offset with X open. The variant netlists were written by a scratch
generator from the parameters listed below and are not kept in the
repository. Every run was a ``signoff sim`` with the benches of commit
d15f066, on that session's scratch copies. The chosen attempt, 36, is ``ccii_p`` as committed, and its
figures agree with those of Section 12 to the printed digit.

The columns give the unit counts of Q1, Q2, Q3 and Q4 (Q5 as Q4), the
path lag at 800 MHz at tt, slow_hot and fast_cold, the worst path lag at
400 MHz, the worst crossing (452 Ω or 552 Ω at 800 MHz), the follower and
mirror lags over the corners, the worst offset, Ic at tt and 800 MHz, the
supply of one conveyor at slow_hot and 800 MHz, and an area estimate. The
estimate counts 78 µm² for each HBT unit (the area of ``hbt_quad`` over
its 16 places, dummies and ring included), three times the gate area of
each MOS unit, each MIM plate with 1 µm around it, and 2.5 times the body
of each rppd, for the cell with the short Z source. The attempts are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - #
     - Levers
     - Path lag, 800 MHz (tt, slow_hot, fast_cold)
     - 400 MHz, worst
     - Crossing, worst
     - Follower lag
     - Mirror lag
     - Offset, worst
     - Ic, tt
     - Supply, slow_hot
     - Area (µm²)
     - Outcome
   * - 1
     - ccii and ccii_lz as built
     - 9.28°, 10.45°, 8.32°
     - 10.19°
     - 11.28°
     - 8.74–10.40°
     - 3.50–4.40°
     - −2.84 mV
     - 456 µA
     - 0.83 mA
     - 1795
     - reference: the plain cells
   * - 2
     - filters 20 kΩ, 50 fF, units 1/1/4/2
     - 8.66°, 9.80°, 7.74°
     - 9.34°
     - 10.64°
     - 7.99–9.63°
     - 3.38–4.29°
     - −2.83 mV
     - 457 µA
     - 0.83 mA
     - 2445
     - filters alone: 0.4° to 0.7° less
   * - 3
     - units 1/1/4/2, NMOS 4/1 µm, PMOS 8/0.9 µm
     - 8.33°, 9.81°, 7.35°
     - 9.22°
     - 10.46°
     - 6.98–8.92°
     - 2.82–3.76°
     - −4.97 mV
     - 461 µA
     - 0.83 mA
     - 1522
     - narrow units alone: 1° off, offset near 5 mV
   * - 4
     - A at Ic/4 a side, units 2/1/2/2
     - 6.09°, 6.88°, 5.48°
     - 6.78°
     - 7.40°
     - 6.21–7.21°
     - 3.51–4.37°
     - −2.29 mV
     - 470 µA
     - 1.00 mA
     - 1730
     - A branch at Ic/4: floating resistor 5.0° to 1.5° at tt
   * - 5
     - A at Ic/4 a side, units 1/1/4/2
     - 7.13°, 8.09°, 6.34°
     - 7.78°
     - 8.68°
     - 7.06–8.38°
     - 3.49–4.39°
     - −2.26 mV
     - 455 µA
     - 0.96 mA
     - 1886
     - A branch at Ic/4 with Q1 of one unit: less gain than a2
   * - 6
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/2/2
     - 5.45°, 6.22°, 4.89°
     - 5.88°
     - 6.74°
     - 5.45–6.42°
     - 3.37–4.24°
     - −2.28 mV
     - 470 µA
     - 1.00 mA
     - 2380
     - filters with the A branch: 0.6° less
   * - 7
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/2/2, NMOS 4/1 µm, PMOS 8/0.9 µm
     - 4.53°, 5.62°, 3.97°
     - 4.88°
     - 5.92°
     - 3.66–4.97°
     - 2.79–3.69°
     - −5.43 mV
     - 474 µA
     - 1.00 mA
     - 2061
     - narrow units: mirror lag falls, offset −5.4 mV
   * - 8
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/2/2, NMOS 2/1 µm, PMOS 4/0.9 µm
     - 4.14°, 6.56°, 3.49°
     - 4.56°
     - 6.68°
     - 2.69–4.73°
     - 2.49–3.58°
     - −76.01 mV
     - 485 µA
     - 0.99 mA
     - 1902
     - PMOS of 4 µm: sources leave saturation, offset −76 mV
   * - 9
     - filters 39 kΩ, 101 fF, A at Ic/4 a side, units 2/1/2/2, NMOS 4/1 µm, PMOS 8/0.9 µm
     - 4.47°, 5.63°, 3.91°
     - 4.77°
     - 5.90°
     - 3.63–5.07°
     - 2.80–3.71°
     - −5.42 mV
     - 474 µA
     - 1.00 mA
     - 2605
     - twice the filter: 0.1° only, 540 µm² more
   * - 10
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/2/2, NMOS 4/1 µm, PMOS 8/0.9 µm, ng 1
     - 4.94°, 6.11°, 4.34°
     - 5.35°
     - 6.45°
     - 4.45–5.95°
     - 3.05–4.03°
     - −5.72 mV
     - 473 µA
     - 1.00 mA
     - 2061
     - one finger a unit: worse than two
   * - 11
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/2/2, NMOS 2/0.5 µm, PMOS 4/0.45 µm
     - 4.16°, 4.99°, 3.65°
     - 4.56°
     - 5.34°
     - 2.86–3.58°
     - 2.50–3.29°
     - −8.00 mV
     - 483 µA
     - 0.99 mA
     - 1822
     - short PMOS: offset −8 mV
   * - 12
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/2/2, NMOS 3/1 µm, PMOS 6/0.9 µm
     - 4.31°, 5.84°, 3.73°
     - 4.66°
     - 6.11°
     - 3.18–4.82°
     - 2.64–3.61°
     - −20.08 mV
     - 477 µA
     - 0.99 mA
     - 1981
     - PMOS of 6 µm: offset −20 mV
   * - 13
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1
     - 4.05°, 4.61°, 3.71°
     - 4.38°
     - 4.99°
     - 4.85–5.57°
     - 2.44–3.04°
     - −5.65 mV
     - 521 µA
     - 1.14 mA
     - 2068
     - one-unit Q3, Q4, Q5: mirror 1° less, offset −5.7 mV
   * - 14
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 4/1 µm, PMOS 8/0.9 µm
     - 3.21°, 4.27°, 2.84°
     - 3.46°
     - 4.41°
     - 3.09–4.39°
     - 1.85–2.49°
     - −13.01 mV
     - 526 µA
     - 1.13 mA
     - 1749
     - with narrow units: 4.27°, offset −13 mV
   * - 15
     - A at Ic/4 a side, units 2/1/1/1, NMOS 4/1 µm, PMOS 8/0.9 µm
     - 3.87°, 4.45°, 3.44°
     - 4.37°
     - 4.89°
     - 3.98–4.62°
     - 1.88–2.55°
     - −13.01 mV
     - 526 µA
     - 1.13 mA
     - 1099
     - without filters: 0.2° to 0.7° more
   * - 16
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 3/1 µm, PMOS 6/0.9 µm
     - 3.03°, 4.40°, 2.62°
     - 3.25°
     - 4.56°
     - 2.63–4.08°
     - 1.69–2.34°
     - −38.84 mV
     - 530 µA
     - 1.12 mA
     - 1669
     - PMOS of 6 µm: offset −39 mV
   * - 17
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 2/1 µm, PMOS 4/0.9 µm
     - 2.89°, 5.03°, 2.40°
     - 3.16°
     - 5.14°
     - 2.15–2.52°
     - 1.53–1.77°
     - −2.60 mV
     - 540 µA
     - 1.13 mA
     - 1590
     - PMOS of 4 µm: dead at slow_hot
   * - 18
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 4/1 µm, PMOS 6/0.9 µm
     - 3.12°, 4.46°, 2.73°
     - 3.37°
     - 4.64°
     - 2.85–4.26°
     - 1.69–2.34°
     - −38.97 mV
     - 526 µA
     - 1.13 mA
     - 1711
     - PMOS of 6 µm: offset −39 mV
   * - 19
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 4/1 µm, PMOS 4/0.45 µm
     - 3.04°, 3.75°, 2.69°
     - 3.27°
     - 3.94°
     - 2.67–3.40°
     - 1.55–2.03°
     - −13.30 mV
     - 525 µA
     - 1.12 mA
     - 1636
     - short PMOS: 3.75°, offset −13 mV, α 0.977 at slow_hot
   * - 20
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 2/0.5 µm, PMOS 8/0.9 µm
     - 3.03°, 4.06°, 2.68°
     - 3.31°
     - 4.19°
     - 2.71–3.88°
     - 1.85–2.49°
     - −12.92 mV
     - 539 µA
     - 1.13 mA
     - 1623
     - short NMOS: 4.06°, offset −13 mV from the narrow PMOS
   * - 21
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 4/1 µm
     - 3.65°, 4.26°, 3.28°
     - 3.91°
     - 4.59°
     - 4.03–4.82°
     - 2.45–3.05°
     - −5.29 mV
     - 527 µA
     - 1.14 mA
     - 1900
     - full PMOS: offset −5.3 mV from re·Ic/8 in the loop
   * - 22
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 4/1 µm, PMOS 12/0.9 µm
     - 3.43°, 4.10°, 3.06°
     - 3.67°
     - 4.37°
     - 3.56–4.41°
     - 2.15–2.75°
     - −6.06 mV
     - 526 µA
     - 1.14 mA
     - 1825
     - PMOS of 12 µm: offset −6.1 mV
   * - 23
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 4/1 µm, PMOS 24/0.9 µm
     - 4.11°, 4.70°, 3.73°
     - 4.42°
     - 5.08°
     - 4.94–5.73°
     - 3.04–3.68°
     - −4.73 mV
     - 527 µA
     - 1.14 mA
     - 2052
     - PMOS of 24 µm: more lag, offset −4.7 mV
   * - 24
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 4/1 µm, PMOS 16/1.2 µm
     - 3.61°, 4.33°, 3.23°
     - 3.86°
     - 4.62°
     - 3.98–4.96°
     - 2.43–3.10°
     - −5.44 mV
     - 527 µA
     - 1.14 mA
     - 2001
     - longer PMOS: no gain
   * - 25
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 4/1 µm, ng 4
     - 3.67°, 4.29°, 3.30°
     - 3.93°
     - 4.61°
     - 4.06–4.86°
     - 2.48–3.08°
     - −5.27 mV
     - 527 µA
     - 1.14 mA
     - 1900
     - four fingers: no gain
   * - 26
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 2/0.5 µm
     - 3.47°, 4.05°, 3.11°
     - 3.76°
     - 4.36°
     - 3.64–4.31°
     - 2.45–3.06°
     - −4.87 mV
     - 539 µA
     - 1.14 mA
     - 1774
     - short NMOS: 4.05°, offset −4.9 mV
   * - 27
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 4/1 µm, PMOS 8/0.9 µm, emitter rppd 50 Ω
     - 3.07°, 4.24°, 2.70°
     - 3.37°
     - 4.38°
     - 2.94–4.30°
     - 1.82–2.49°
     - −14.45 mV
     - 599 µA
     - 1.30 mA
     - 1759
     - emitter rppd alone: no lead
   * - 28
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 4/1 µm, PMOS 8/0.9 µm, emitter rppd 50 Ω, 101 fF on Q5
     - 2.68°, 3.78°, 2.39°
     - 3.25°
     - 3.95°
     - 2.96–4.33°
     - 1.60–2.18°
     - −14.45 mV
     - 599 µA
     - 1.30 mA
     - 1863
     - emitter zero of 100 fF: 3.78°, offset −14 mV
   * - 29
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 4/1 µm, PMOS 8/0.9 µm, emitter rppd 50 Ω, 198 fF on Q5
     - 2.31°, 3.34°, 2.09°
     - 3.13°
     - 3.54°
     - 2.97–4.35°
     - 1.39–1.89°
     - −14.45 mV
     - 599 µA
     - 1.30 mA
     - 1941
     - emitter zero of 200 fF: 3.34°, offset −14 mV
   * - 30
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/1/1/1, NMOS 4/1 µm, PMOS 8/0.9 µm, emitter rppd 50 Ω, 198 fF on Q5, Q3 too
     - 2.05°, 3.22°, 1.85°
     - 3.01°
     - 3.43°
     - 2.93–4.30°
     - 1.32–1.81°
     - −45.31 mV
     - 692 µA
     - 1.51 mA
     - 1951
     - rppd on Q3 too: offset −45 mV at slow_hot
   * - 31
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1
     - 4.61°, 5.27°, 4.15°
     - 4.88°
     - 5.68°
     - 5.34–6.30°
     - 2.42–3.04°
     - −2.34 mV
     - 487 µA
     - 1.04 mA
     - 2068
     - every unit at Ic/4: offset −2.3 mV
   * - 32
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 4/1 µm
     - 4.16°, 4.85°, 3.68°
     - 4.38°
     - 5.21°
     - 4.50–5.49°
     - 2.43–3.06°
     - −2.16 mV
     - 492 µA
     - 1.04 mA
     - 1900
     - NMOS of 4 µm
   * - 33
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 4/1 µm, PMOS 12/0.9 µm
     - 3.92°, 4.64°, 3.45°
     - 4.13°
     - 4.96°
     - 4.02–5.03°
     - 2.14–2.75°
     - −2.71 mV
     - 491 µA
     - 1.04 mA
     - 1825
     - PMOS of 12 µm: offset −2.7 mV
   * - 34
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 4/1 µm, PMOS 8/0.9 µm
     - 3.69°, 4.64°, 3.23°
     - 3.90°
     - 4.84°
     - 3.53–4.82°
     - 1.83–2.48°
     - −5.35 mV
     - 491 µA
     - 1.04 mA
     - 1749
     - PMOS of 8 µm: offset −5.4 mV
   * - 35
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 2/0.5 µm, PMOS 8/0.9 µm
     - 3.48°, failed, 3.04°
     - 3.73°
     - 4.58°
     - 3.15–4.30°
     - 1.83–2.48°
     - −5.28 mV
     - 503 µA
     - failed mA
     - 1623
     - PMOS of 8 µm: dead at slow_hot
   * - 36
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 2/0.5 µm
     - 3.95°, 4.60°, 3.50°
     - 4.21°
     - 4.95°
     - 4.11–4.97°
     - 2.43–3.06°
     - −1.91 mV
     - 503 µA
     - 1.04 mA
     - 1774
     - chosen: ccii_p
   * - 37
     - filters 39 kΩ, 101 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 2/0.5 µm
     - 3.89°, 4.55°, 3.42°
     - 4.07°
     - 4.90°
     - 4.04–4.97°
     - 2.46–3.10°
     - −1.89 mV
     - 503 µA
     - 1.04 mA
     - 2319
     - twice the filter: 0.05°, 545 µm² more
   * - 38
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 2/0.5 µm, ng 4
     - 3.97°, 4.63°, 3.52°
     - 4.23°
     - 4.97°
     - 4.15–5.01°
     - 2.45–3.09°
     - −1.89 mV
     - 503 µA
     - 1.04 mA
     - 1774
     - four fingers: no gain
   * - 39
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 2/2/2/1, NMOS 2/0.5 µm
     - 4.03°, 4.64°, 3.60°
     - 4.39°
     - 5.02°
     - 4.06–4.81°
     - 2.43–3.06°
     - −2.14 mV
     - 503 µA
     - 1.04 mA
     - 2008
     - Q1 and Q2 of two units: no gain
   * - 40
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/4/2, NMOS 2/0.5 µm
     - 5.81°, 6.74°, 5.09°
     - 6.21°
     - 7.27°
     - 5.05–6.25°
     - 3.38–4.29°
     - −2.04 mV
     - 469 µA
     - 0.96 mA
     - 2242
     - the two-unit mirror at Ic/8 a unit
   * - 41
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 2/0.5 µm, emitter rppd 50 Ω, 198 fF on Q5
     - 2.94°, 3.41°, 2.67°
     - 3.82°
     - 3.82°
     - 3.92–4.77°
     - 1.99–2.44°
     - +7.14 mV
     - 570 µA
     - 1.19 mA
     - 1967
     - emitter zero on the mirror: offset +7.1 mV
   * - 42
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 2/0.5 µm, emitter rppd 50 Ω, 198 fF on Q5, Q3 too
     - 2.61°, 3.08°, 2.37°
     - 3.65°
     - 3.48°
     - 3.78–4.64°
     - 1.92–2.37°
     - −2.44 mV
     - 651 µA
     - 1.37 mA
     - 1977
     - and rppd on each Q3 unit: meets 4°, supply +31%
   * - 43
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 2/0.5 µm, emitter rppd 50 Ω, 101 fF on Q5, Q3 too
     - 2.99°, 3.55°, 2.68°
     - 3.77°
     - 3.91°
     - 3.77–4.61°
     - 2.14–2.68°
     - −2.44 mV
     - 651 µA
     - 1.37 mA
     - 1898
     - zero of 100 fF: 3.91° at the crossing
   * - 44
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 4/1 µm, emitter rppd 50 Ω, 198 fF on Q5, Q3 too
     - 2.80°, 3.33°, 2.53°
     - 3.81°
     - 3.73°
     - 4.14–5.17°
     - 1.92–2.35°
     - −2.77 mV
     - 635 µA
     - 1.37 mA
     - 2103
     - NMOS of 4 µm: Vx/Vy unchanged
   * - 45
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 3/0.75 µm, emitter rppd 50 Ω, 198 fF on Q5, Q3 too
     - 2.72°, 3.22°, 2.46°
     - 3.74°
     - 3.62°
     - 3.97–4.91°
     - 1.92–2.36°
     - −2.50 mV
     - 643 µA
     - 1.37 mA
     - 2029
     - NMOS of 3 µm: Vx/Vy unchanged
   * - 46
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 2/0.5 µm, emitter rppd 25 Ω, 399 fF on Q5, Q3 too
     - 3.30°, 3.85°, 2.96°
     - 3.96°
     - 4.23°
     - 4.07–4.92°
     - 2.17–2.70°
     - −2.13 mV
     - 568 µA
     - 1.18 mA
     - 2129
     - 25 ohm, 400 fF: 4.23° at the crossing
   * - 47
     - filters 20 kΩ, 50 fF, A at Ic/4 a side, units 1/1/2/1, NMOS 2/0.5 µm, emitter rppd 25 Ω, 700 fF on Q5, Q3 too
     - 3.00°, 3.49°, 2.72°
     - 3.87°
     - 3.90°
     - 4.09–4.94°
     - 2.01–2.46°
     - −2.13 mV
     - 568 µA
     - 1.18 mA
     - 2351
     - 25 ohm, 700 fF: meets 4° by 0.10°, supply +14%

Four results set the choice. The A branch at Ic/4 a side is the largest
single lever, because it halves the impedance of A and B that the follower
drives, and it takes the floating resistor's own lag from 5° to about 1°.
One-unit Q4 and Q5 at Ic/4 a unit take about 1° off the mirror of CCII2,
which is then most of the remaining path lag. Narrow PMOS sources cut the
lag further, but at slow_hot their larger Vsg puts the sources' drains
further from the reference diode's (finding R13), and the offset reaches
−5 mV at 8 µm and −39 mV at 6 µm, so the PMOS unit stays at 16 µm. A loop
whose units carry unequal currents (Q1 of two units against one-unit Q2,
Q3 and Q4, attempts 13 to 26) leaves re·Ic/8 in the loop, which attempts
31 to 39 remove by running every unit at Ic/4.

The emitter zero of the plan (attempts 41 to 47) meets 4° at every corner
and crossing when Q3 carries matching emitter resistors, which keep the
loop offset within 2.8 mV. It does so by raising Rx·Ic, so the same Rx
needs 13% to 29% more Ic. At slow_hot and 800 MHz a path conveyor then
draws 1.18 mA (attempt 47, 25 Ω and 700 fF) or 1.37 mA (attempt 42, 50 Ω
and 200 fF), against 1.04 mA for the chosen cell and 0.83 mA for
``ccii``. The plan's budget (architecture, Section 5.6) holds about
1.0 mA for each path conveyor at that point, and it is already within
0.1 mA to 0.4 mA of the 6 mA row with the levelling buffers. Three path
conveyors at 1.18 mA to 1.37 mA would take 0.4 mA to 1.0 mA more than
the chosen cell, so the emitter zero is not taken. Attempt 47 also meets
the crossing by 0.10° only, which the wiring of the layout will use up.
``ccii_p`` is attempt 36, which misses 4° at slow_hot by 0.6° at the band
points and 0.95° at the crossing. Over corners, band points and crossings
its path lag runs from 3.19° to 4.95°, a spread of 1.76°, and attempt 42
runs from 1.99° to 3.65°, a spread of 1.66°. G5 has to follow the spread,
not the mean, so the two cells ask about the same of it. The emitter zero
stays the lever at hand if the supply budget allows it once the
oscillator's own current is measured.

14 Output mirror unit count
===========================

The output mirror of the path cell was run at one to four units a side,
Q4 and Q5 of N units each and Q3 of 2·N, so that J1·J3 = J2·J4 holds and
the emitter drops still cancel (each mirror unit then carries Ic/(4·N)).
``make path-units`` writes the cells with ``benches/path_units.tcl``, runs
``ccii_op`` and ``ccii_ac`` over 40 mismatch samples at tt and 502 Ω, and
``ccii_ac`` and ``ccii_path`` at the three corners, and writes the table
with ``benches/path_units_table.tcl``. The amplitude ratio of the
oscillator follows √(αa·α2/α3) (finding R25), so its spread is
(20/ln 10)·½·√(2·σp² + σ3²), where σp is the σ of ln α of the path cell
(CCIIa and CCII2, drawn apart) and σ3 that of ``ccii`` (CCII3), 0.0930.
The results of one ``make path-units`` with the benches and cells of
commit d15f066 are listed in the following table.

.. list-table::
   :header-rows: 1

   * - N
     - Mirror lag, tt, 800 MHz
     - Path lag, worst corner, 800 MHz
     - α, mean and σ
     - α, range
     - Offset σ
     - Offset, worst
     - Amplitude ratio σ
   * - 1
     - 2.70°
     - 4.60°
     - 1.023, 0.121
     - 0.758 to 1.230
     - 7.67 mV
     - 19.2 mV
     - 0.85 dB
   * - 2
     - 3.79°
     - 6.74°
     - 0.993, 0.080
     - 0.840 to 1.163
     - 5.71 mV
     - 12.7 mV
     - 0.64 dB
   * - 3
     - 4.89°
     - 8.81°
     - 1.010, 0.082
     - 0.845 to 1.236
     - 6.55 mV
     - 16.4 mV
     - 0.64 dB
   * - 4
     - 6.00°
     - 10.86°
     - 0.998, 0.074
     - 0.838 to 1.146
     - 5.46 mV
     - 13.0 mV
     - 0.60 dB

Each unit a side adds about 1.1° of mirror lag and 2.1° of path lag,
because the units add junction capacitance on X while the current stays
Ic/4 and the density falls. No count meets the rows of 2% on α and 5 mV
on the offset over 40 samples. The α spread falls from 0.121 to about
0.08 from one unit to two and little beyond, and the amplitude ratio
from 0.85 dB to 0.64 dB σ. The offset falls from 7.7 mV to about 5.5 mV
σ, because Q3 and Q4 grow with N, but the one-unit Q1 and Q2 keep it
above 5 mV. The count is therefore
one unit a side in ``ccii_p`` and ``ccii_p_lz``. Two units would cost
2.1° of path lag, which the 4° row cannot give, for 0.21 dB of ratio
spread, and the ratio is levelled at the outputs in any case
(architecture, Section 5.9). CCII3 keeps the two-unit mirror of
``ccii_lz``, where lag costs no I/Q error, and the halving fault is made
there. With σ 0.121 an α of a path cell is 0.76 to 1.23 over 40 samples,
and the Z error current that follows is for the DC servos of the
oscillator (finding R20).

15 Layout
=========

The layout of ``ccii`` is the block ``cells/ccii.tcl``. It stacks three
tilings of the library on one exit bank: the PMOS sources ``ccii_pbias`` on
top, the HBT array ``ccii_hbt`` in the middle and the NMOS sinks
``ccii_nbias`` below, each in its own guard ring, 2.6 um apart ring to
ring. The tilings and their patterns are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Tiling
     - Members
     - Pattern (top row first)
     - Groups whose centroids agree
   * - ``ccii_hbt`` (npn13G2, ptap ring on vss)
     - Q1, Q2, D1, QR (1 unit each), Q3, D3 (4), Q4, Q5 (2)
     - Q3 Q4 Q5 Q3 / D3 D1 - D3 / - Q1 Q2 - / D3 - QR D3 / Q3 Q5 Q4 Q3, inside one ring of 22 dummies
     - Q1 with Q2, Q3, Q4, Q5, D3
   * - ``ccii_nbias`` (sg13_hv_nmos 8/1 um, ng = 2, ptap ring on vss)
     - MR1, MR2 (1), MA (2), MC (8)
     - MC MC MA MC MC MR1 MR2 MC MC MA MC MC, one dummy finger each end
     - MR1 with MR2, MA, MC
   * - ``ccii_pbias`` (sg13_hv_pmos 16/0.9 um, ng = 2, ntap ring on vdd)
     - MP, MB (1), MX, MZ (2)
     - MZ MX MP MB MX MZ, one dummy finger each end
     - MP with MB, MX, MZ

Every HBT unit of the conveyor, QR included, sits in the one array. A
place marked ``-`` is a dummy inside the array: the rows must keep to four
collector and emitter nets (the fifth Metal2 slot of Section 4 of the
library datasheet), and Q3 with Q4 and Q5 on one row already fills them.
Q3, Q4, Q5 and D3 each have their centroid at the array centre, so the
loop's Q3 and Q4 and the mirror's Q4 and Q5 share one centroid. Q1 and Q2
have one unit each and cannot share a centroid; they sit side by side on
the middle row about the same centre, one pitch (7.1 um) apart. Under the
gradient of the matching study (1% of Vbe in 100 um, about 80 uV/um) that
pitch leaves about 0.57 mV of loop offset by hand, against the 5 mV row.
The output mirror halves by turning Q4_2 and Q5_2, the two units of the
bottom row, into dummies; Q4_1 and Q5_1 then stay side by side on the top
row. ``make checks`` runs the centroid, guard-ring, LU.b and wide-metal
checks on all three tilings, and all pass (0.0 nm between group centroids).

The block routes the nets that leave two tilings (A, B, C, X, Z, PG, N2,
vdd and vss) as one Metal3 run each on the exit bank. The sources sit above
the array and the sinks below it, so A and C reach the sinks and B, X, Z
and PG the sources across one gap each, and every run between tilings is
2.60 um long (``build/blocks/ccii.routes``). X, B, A, C and Z take the
first exit slots, one empty slot apart, because each signal track runs
from its first via to its own exit. The ports ``vdd vss y x z ibias`` are
labelled on Metal3 in the top cell, and ``lef write`` gives the LEF of the
block and of each tiling.

The area of the block, 59.5 by 88.0 um, goes as listed in the following
table (``signoff run`` on commit 06bbc34 and the LEF sizes).

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um²)
   * - 16 HBT units (7.1 by 7.51 um each)
     - 853
   * - 22 dummies of the ring and 4 inside the array
     - 1386
   * - guard ring and exit bank of the array
     - 1018
   * - NMOS row with its ring and exits
     - 637
   * - PMOS row with its ring, well and exits
     - 573
   * - gaps and the empty corners beside the narrower rows
     - 811
   * - block (``ccii.area_um2``)
     - 5278

The stretch row ``ccii_area_um2`` holds the block to 3500 um², its share
of the oscillator's 0.04 mm², and the block misses it by 1778 um². The
dummies and the ring of the array take 2404 um², more than the whole NMOS
and PMOS rows; a block with the bias rows beside the array rather than
above and below it would also give up most of the 811 um² of empty
corners, but then A, B and X would no longer reach their sources and
sinks across one short gap each.

16 Extracted cell
=================

Every ``ccii`` row runs on the netlist that Magic extracts from the block
with wire resistance and capacitance (``parasitics = "rc"``). The static
rows hold on it at the three corners. α and Vx/Vy stay within parts in 10⁴
of the schematic, while the bias margin falls by IR drop in the wiring of
the bias rows and the lags grow two to three times. The rows are listed in
the following table (``signoff run signoff/qosc.toml`` on commit 3adbefe,
worst of the three corners at both band points).

.. list-table::
   :header-rows: 1

   * - Row
     - Extracted, worst
     - Limit
   * - ``ccii_offset_mv``
     - 2.81 mV (slow_hot, 502 Ω), met
     - at most 5 mV
   * - ``ccii_vce_max_v``
     - 1.250 V (fast_cold), met
     - at most 1.5 V
   * - ``ccii_margin_v``
     - 0.363 V (slow_hot, 502 Ω), met
     - at least 0.1 V
   * - ``ccii_alpha``
     - 0.9897 to 0.9981, met
     - 0.98 to 1.02
   * - ``ccii_beta``
     - 0.9924 to 0.9980, met
     - 0.98 to 1.02
   * - ``ccii_rx_ratio``
     - 0.9887 to 1.0125, met
     - 0.9 to 1.1
   * - ``ccii_offset_mc_mv``, ``ccii_alpha_mc``
     - no figure: some of the 80 samples find no operating point
     - at most 5 mV; 0.98 to 1.02
   * - ``ccii_follower_lag_deg`` (stretch)
     - 24.1° to 25.6°, missed
     - at most 3°
   * - ``ccii_mirror_lag_deg`` (stretch)
     - 11.5° to 12.8°, missed
     - at most 1.5°

The mismatch rows run 40 samples at both band points on the extracted
cell. In the ``signoff run`` on commit 4fc1a6b, 20 of the 80 ``ccii_op``
samples and 7 of the 80 ``ccii_ac`` samples stopped in the Ic search with
a singular matrix at one of the shorted dummy npn13G2 units, which the
extracted netlist keeps and the schematic lacks (the count moves with the
bench: 10 and 11 of the ``ccii_op`` samples failed in a ``signoff sim``
and a ``signoff run`` on commit 3adbefe, whose replicas idled at 0 V); the same samples converge with the
dummies taken out of a copy of the netlist, but that shifts every later
device's mismatch draw, so it is no stand-in. A 10 GΩ shunt on every node
mends some of them, and a smaller gmin others, but neither all. The two
rows stay open with the schematic's figures, which miss them anyway
(Section 9).

The extracted capacitance on the inner nodes is listed in the following
table. ``benches/node_caps.tcl`` sums every capacitor of the extracted
netlist with one terminal on a piece of the node (``make parasitics``,
which writes ``build/parasitics/ccii.txt``, on commit 06bbc34; the layout
is the same on 3adbefe). Its tests hold one node of a real extracted
netlist to a sum of its capacitor lines by hand, and the RC and C
extractions of the same tiling to the same totals.

.. list-table::
   :header-rows: 1

   * - Node
     - Capacitance (fF)
     - Largest shares, by the other net (fF)
   * - A (Q1 and Q2 emitters, MA drains)
     - 30.8
     - C 7.5, vss 6.9, B 5.4, D1 5.1, ibias 4.5
   * - B (Q2 diode, Q3 and QR bases, MB drain)
     - 52.3
     - vss 18.6, X 11.0, vdd 6.7, A 5.4, Y 3.3
   * - C (Q3, Q4 and Q5 emitters, MC drains)
     - 57.3
     - D3 14.7, vss 14.5, Z 7.5, A 7.5, X 5.3
   * - X (Q4 diode, Q5 bases, MX drains)
     - 49.8
     - vss 18.7, B 11.0, Z 8.3, C 5.3, PG 3.1
   * - Z (Q5 collectors, MZ drains)
     - 36.6
     - X 8.3, vss 8.3, C 7.5, Y 5.9, vdd 3.2

The lags at 800 MHz before and after extraction are listed in the
following table, at each corner's own Ic for the Rx of both band points
(``signoff sim signoff/qosc.toml ccii_ac --schematic --samples 0`` and the
``signoff run``, both on commit 3adbefe).

.. list-table::
   :header-rows: 1

   * - Corner, Rx
     - Ic (µA)
     - Follower, schematic
     - Follower, extracted
     - Mirror, schematic
     - Mirror, extracted
   * - tt, 502 Ω
     - 457
     - 9.45°
     - 24.69°
     - 3.89°
     - 12.25°
   * - slow_hot, 502 Ω
     - 564
     - 10.40°
     - 25.50°
     - 4.40°
     - 12.76°
   * - fast_cold, 502 Ω
     - 343
     - 8.74°
     - 24.06°
     - 3.50°
     - 11.83°
   * - tt, 1004 Ω
     - 220
     - 17.04°
     - 46.00°
     - 7.53°
     - 25.31°
   * - slow_hot, 1004 Ω
     - 269
     - 18.48°
     - 47.08°
     - 8.39°
     - 26.27°
   * - fast_cold, 1004 Ω
     - 167
     - 15.80°
     - 44.99°
     - 6.78°
     - 24.45°

The lag is the wiring capacitance, not its resistance. On the first
extracted block (commit 3570727, tt, 502 Ω) the lags were 24.35° and
13.31°. With every wire resistance of the netlist set to 1 mΩ they were
24.43° and 13.30°, and with every wire capacitor taken out, 8.12° and
3.36°, the schematic's. Taking out the capacitors of one node at a time
gave the following lags, the largest effects on X (the mirror) and B (the
follower).

.. list-table::
   :header-rows: 1

   * - Capacitors taken out
     - Follower
     - Mirror
   * - none
     - 24.35°
     - 13.31°
   * - on X
     - 20.48°
     - 4.24°
   * - on B
     - 15.57°
     - 10.52°
   * - on C
     - 22.57°
     - 12.01°
   * - on A
     - 21.85°
     - 13.22°
   * - on Z
     - 23.04°
     - 9.92°
   * - on vdd
     - 22.39°
     - 12.85°

X sits at Rx, so 50 fF there is a pole near 6 GHz at 502 Ω, 8° at
800 MHz by hand, which is most of the mirror's growth. The X–Z coupling
adds to it, because X carries the signal while Z is held. The four layouts
run are listed in the following table (tt, 502 Ω, 800 MHz).

.. list-table::
   :header-rows: 1

   * - Attempt, commit
     - Change
     - A, B, C, X, Z (fF)
     - Follower
     - Mirror
   * - 0, b91a129
     - tracks across the whole row in every unit
     - 52.8, 108.1, 80.7, 102.1, 61.9
     - not run
     - not run
   * - 1, 3570727
     - tracks from a net's first via to its exit; X, B, A, C, Z first on the exit bank
     - 38.0, 59.6, 63.7, 54.6, 38.6
     - 24.35°
     - 13.31°
   * - 2, not kept
     - 1 and an empty exit slot between X, B, A, C and Z, and a tie track between the base tracks wherever a band has room
     - 30.8, 54.1, 57.3, 49.8, 36.6
     - 28.64°
     - 12.15°
   * - 3, 06bbc34
     - 1 and the empty exit slots only
     - 30.8, 52.3, 57.3, 49.8, 36.6
     - 24.69°
     - 12.25°

The tie tracks of attempt 2 cut the B–X coupling from 16.3 fF to 3.0 fF
but doubled B's capacitance to vss, and the follower lagged more: the B–X
coupling had carried B's signal forward to X, a lead. Attempt 3 is the
layout. What is left is in the tiling itself: every signal that leaves a
row runs on Metal2 next to other tracks across most of a 43 um array, and
then on Metal3 up the 55 um exit bank. The path conveyors, whose rows
allow 4°, cannot take this: a path layout must keep X and B to a few fF,
with Q4, Q5 and the X sources next to each other and no exit bank between
them.

17 Open items
=============

The items below are open, and each has its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - layout of ``ccii_lz``, ``ccii_p`` and ``ccii_p_lz``
     - not built yet; their rows hold the schematic. A long-Z string
       (MZT over MZB) needs a PMOS leaf with a stacked unit, because a
       ``mos_row`` shares one source net; the path cells need rows with
       four gate nets (the leaf holds two) and the rppd and MIM filters,
       whose 38 um bars would double the block's height as one more stacked
       tiling
   * - lags on the extracted ``ccii``
     - 24.1° to 25.6° and 11.5° to 12.8° at the band points, against 3° and
       1.5° (stretch rows, Section 16); the wiring of the tiling sets them
   * - offset and α over mismatch
     - missed on the schematic by every cell (Sections 9 and 14); on the
       extracted ``ccii`` some samples find no operating point at the
       shorted dummy units (Section 16)
   * - area of ``ccii``
     - 5278 um² against 3500 um² (stretch row, Section 15)
   * - path lag
     - missed on the schematic at slow_hot, 4.60° at 800 MHz and 4.95° at
       the 552 Ω crossing, against 4° (Sections 12 and 13)
   * - supply of the path cells
     - 1.04 mA a conveyor at slow_hot and 800 MHz, about the plan's
       budget. The oscillator's supply row is not built yet.
   * - the B signal in the PMOS reference
     - QR follows B, so MR2's output conductance (gr, 4.8 µS in ``ccii``
       and 11.3 µS in ``ccii_p`` at tt and 502 Ω) moves the PMOS gate line
       with the signal, and the Z source carries 2·gr·Vb. The gate filters
       of ``ccii_p`` (20 kΩ and 50 fF, a pole near 160 MHz) cut it at the
       band frequencies but not at low frequency.
