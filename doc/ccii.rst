=====================================
Translinear CCII+ ``ccii``, schematic
=====================================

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
     - high-impedance voltage input
   * - ``x``
     - low-impedance terminal, Vx follows Vy, Rx = 8·Vt/Ic to first order
   * - ``z``
     - current output, sinks the current driven into X (Iz = +Ix)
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

Both decks take the parameters ``lz`` and ``path``. With ``lz = 1`` the
device under test is ``ccii_lz`` and otherwise ``ccii``, and ``path = 1``
puts ``ccii_p_lz`` or ``ccii_p`` in their place, so every row runs on all
four cells with one deck each. The path cells hold other unit counts, so
the decks probe their A sink and B source units by their own names and
print the unit count of each loop member (``units_q1`` to ``units_q5``),
which the post hands to the expressions. ``ccii_ac`` takes
``mirror_units``, the Q4 and Q5 units of a path cell (1 in ``ccii_p``),
for the unit study of Section 14.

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
many Z-source margins to expect: two units in ``ccii``, four strings in
``ccii_lz``. It also prints ``path_cell``, which names the list of bias
units (four A-sink and two B-source units in the path cells). A string of ``ccii_lz`` counts as one long device, so its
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
Rx ratio and the sense of the lags, and runs ``ccii_op`` on ``ccii_lz`` for
the four string margins. For the figures that the post computes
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
(the same values as in the whole ``signoff run``).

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
     - missed: 13.2 mV
   * - ``ccii_alpha_mc``
     - ``ccii_ac.alpha``, 40 samples at tt
     - 0.98 to 1.02
     - as ``ccii_alpha``
     - missed: 0.798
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
``cell = "ccii_lz"`` and ``lz = 1``), with the same figure and limit. The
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
     - missed: 11.9 mV
     - another draw of the same loop (Section 9)
   * - ``ccii_lz_alpha_mc``
     - missed: 0.790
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

The mismatch rows of both cells run 40 samples at tt (seeds 1 to 40, the
kit's mismatch sections), each sample with its own search. The figures
below are from ``make characterise`` on cf55751 and are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Figure, 40 samples
     - ``ccii``, 1004 Ω
     - ``ccii``, 502 Ω
     - ``ccii_lz``, 1004 Ω
     - ``ccii_lz``, 502 Ω
   * - offset Vx − Vy, mean and σ
     - −2.15 mV, 5.04 mV
     - −2.26 mV, 4.94 mV
     - +0.89 mV, 5.21 mV
     - +0.63 mV, 5.11 mV
   * - offset, worst
     - −13.11 mV
     - −13.19 mV
     - −11.94 mV
     - −11.78 mV
   * - α, mean and σ
     - 0.977, 0.087
     - 0.976, 0.087
     - 1.005, 0.098
     - 1.005, 0.097
   * - α, range
     - 0.798 to 1.161
     - 0.798 to 1.160
     - 0.790 to 1.189
     - 0.790 to 1.188
   * - Z error current, σ and worst
     - 4.78 µA, −10.6 µA
     - 9.36 µA, −19.8 µA
     - 5.21 µA, −12.4 µA
     - 10.40 µA, −22.6 µA
   * - Ic found, range
     - 189 to 244 µA
     - 399 to 505 µA
     - 190 to 240 µA
     - 399 to 501 µA

The two cells hold the same loop, so their spreads are two draws of one
distribution. The values that a seed draws for a device depend on the
cells that the deck names, and since cf55751 both decks name both cells.
The figures that 11da766 gave for ``ccii`` (σ 5.21 mV and 5.11 mV, α 0.790
to 1.189) now come out for ``ccii_lz``, and ``ccii`` draws a new set.

The spread comes from the HBTs. The kit draws one area value for each
npn13G2 instance, and Q1 and Q2 are one unit each and Q4 and Q5 two units
each, so the loop offset and the mirror gain carry the full spread of one
or two units. The architecture's sketch gave 5.6 mV σ for the offset and
0.8 to 1.0 dB for each two-plus-two mirror, which these figures repeat. The
Z error current is about the offset over Rx, because the offset moves the
X current when X is held. Meeting 5 mV and 2% over 40 samples needs more
units in the loop and the mirror, and each unit adds lag, so the counts are
chosen in the path lag study from a table of lag against spread.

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
--schematic`` on the working tree of this section (the same decks as the
sign-off run). ``ccii_p_lz`` gives the same figures within the last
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

11 Open items
=============

The items below are open, and each has its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - layout of ``ccii`` and ``ccii_lz``
     - not built yet; every conveyor row holds the schematic
   * - offset and α over mismatch
     - missed on the schematic (Section 9)
   * - follower and mirror lags
     - missed on the schematic: 8.7° to 10.6° and 3.4° to 4.4° at the
       band points, against 3° and 1.5°
   * - the B signal in the PMOS reference
     - QR follows B, so MR2's output conductance (gr, 4.8 µS at tt and
       502 Ω) moves the PMOS gate line with the signal. The Z source then
       carries 2·gr·Vb, about 0.5% of the Z current that 1/Rx gives at
       502 Ω. Filtering the base of QR is one of the gate-line levers of
       the path lag study.
   * - rows on the extracted cell
     - both decks probe devices by name (``@q``, ``@n``), and ``signoff``
       renumbers the devices of an extracted cell, so the device figures
       must be read another way before the rows run on the layout
