======================
Design review findings
======================

1 Architecture review
=====================

The architecture review found the cases below in the plan before any design
work. Each row gives the failing case in short, its severity, the fix taken
in the plan, and what covers it now. Where the covering part is not built
yet, the row names its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An NPN follower puts VCM_X near 0.78 V, saturating CCII3's sinks and the Q5 devices.
     - blocks every row
     - VCM_X fed from VCM_Y through about 1 kΩ of rppd, decoupled by a MIM array.
     - Not built yet: the ``op`` bench (``qosc:spec:vce_max_v``) and the block (``felqo:cell:qosc``). The rppd and MIM leaves that the feed and the decoupling need are built and signed off as ``rppd_pair`` and ``mim_array`` (``doc/library.rst``).
   * - R2
     - CCII3 is linear only to about Vt at Y, so at 100 mV it clips, the frequency falls and the I/Q amplitudes split.
     - blocks amplitude, tuning and supply rows
     - Amplitude loop holding 25 mV peak through the CCII4 bias.
     - Not built yet: the ``iq`` bench (``qosc:spec:iq_amplitude_db``, ``qosc:spec:tune_high_mhz``).
   * - R3
     - The V1-to-V5 path lags by at least 2.8°, and the reserve conductance added lag.
     - blocks the 3° row
     - Signed phase budget, lead conductance G5 scaled with ITUNE, small and equal X-node capacitance.
     - Partly built: ``ccii_ac`` prints the follower and mirror lags of the ``ccii`` schematic at 400 and 800 MHz at each corner's own Ic for both band points (``make characterise`` on 11da766, ``doc/ccii.rst``, sections 7 and 8), against the stretch rows ``ccii_follower_lag_deg`` and ``ccii_mirror_lag_deg``, which it misses (``felqo:spec:ccii_follower_lag_deg``, ``felqo:spec:ccii_mirror_lag_deg``). Not built yet: the ``iq`` bench and the extracted conveyor (``qosc:spec:iq_phase_deg``, ``felqo:check:small_signal``).
   * - R4
     - A resistor collector drop gives VCE1 = 2.01 V at minimum ITUNE, or VBC = +0.64 V on Q3.
     - blocks the VCE rule
     - Q1 and Q3 return through NPN diodes of their own size and current.
     - Built in ``cells/ccii.spice``. ``ccii_op`` prints the collector-emitter and forward base-collector bias of every HBT member, and the row ``ccii_vce_max_v`` holds the schematic at three corners and both band points: worst 1.250 V at fast_cold (``make characterise`` on 735cf1a). Not built yet: the oscillator's ``op`` bench at both ITUNE ends (``qosc:spec:vce_max_v``) and the conveyor layout (``qosc:spec:ccii_vce_max_v``).
   * - R5
     - A Vbe-referenced VCM_Y rises above 1.75 V when cold, at 2.25 V.
     - degrades a row at a crossing
     - Vbe plus PTAT divider holding 1.60 V within ±50 mV.
     - Not built yet: the crossing study (``felqo:study:crossings``).
   * - R6
     - Q5 of one unit could not be halved cleanly, a dead oscillator read a short start-up, and shared ring rungs hid a deleted segment.
     - degrades the fault gate
     - Q4 and Q5 of two units each, failing numbers from dead runs, start-up against the target amplitude, rings that share no side.
     - Built: ``hbt_mirror`` holds Q4 and Q5 as two units each, and every tiling closes its own ring from its own four straight segments. The guard-ring check (``make rings``, ``doc/checks.rst``) runs on every tiling, and the tests ``guard ring fails two structures that share a rung`` and ``guard ring fails two structures whose shared rung is deleted`` cover the shared rung. The guard-ring check also passes on the MOS, MIM and rppd tilings, the PMOS row with its own ntap ring. The faults ``open_quad_emitter`` (caught by ``lvs:hbt_quad``), ``delete_guard_segment`` (caught by the ring check as the fault's command) and ``cut_mim_spacing`` (caught by ``drc:mim_array/MIM.b``) run in every ``signoff run``. The conveyor block adds ``ccii_unrouted_b`` (the Metal3 run of B left out, caught by ``lvs:ccii``), and its three tilings pass the ring check each on its own four sides (``make checks``). The HBT array ``ccii_hbt`` places Q4 and Q5 so that turning Q4_2 and Q5_2 (its bottom row) into dummies halves the mirror (``doc/ccii.rst``, section 15). Not built yet: the mirror-halving and bias faults, and the dead-run and start-up rules (``felqo:fault:halve_ccii3_mirror``, ``felqo:fault:shrink_ccii4_bias``, ``felqo:case:*``).
   * - R7
     - The core current reached 6.0 to 6.9 mA, and start-up from noise at minimum ITUNE took 109 ns.
     - blocks the 6 mA and 50 ns rows
     - Smaller node capacitance and amplitude, start-up at the 400 MHz point with R4/R2 = 1.6.
     - Not built yet: ``tune`` and ``startup`` benches (``qosc:spec:idd_ma``, ``qosc:spec:startup_ns``).
   * - R8
     - About 340 transients would run 3 to 10 times past 60 minutes on two cores.
     - blocks the CI limit
     - About 130 transients, kicks in place of ramps, one timed run of each bench.
     - Partly: ``doc/run_budget.rst`` records the build, the layout checks and the conveyor benches. The block bench times are not measured yet, because no block bench exists.
   * - R9
     - Node 5 leads node 1, so a bench measuring from node 1 to node 5 reads 270°.
     - minor
     - Node 5 is OUTI and node 1 is OUTQ.
     - Not built yet: the ``iq`` bench (``qosc:spec:iq_phase_deg``).
   * - R10
     - 20 to 30 fF on the inner nodes gave −13.8° per conveyor and outputs 75° apart.
     - blocks the 3° row
     - A branch at Ic/4 a side in the V1-to-V5 path, bias devices sized for about 6 fF.
     - Built for ``ccii``: ``ccii_ac`` runs on the extracted block at every corner and both band points, and ``make parasitics`` (``benches/node_caps.tcl``) reads the inner-node capacitance from the extracted netlist: A 30.8 fF, B 52.3 fF, C 57.3 fF, X 49.8 fF and Z 36.6 fF on commit 06bbc34, twice the 20 to 30 fF of the failing case. The follower lag grows from 8.7° to 10.4° on the schematic to 24.1° to 25.5° extracted at 800 MHz and 502 Ω, the mirror lag from 3.5° to 4.4° to 11.8° to 12.8° (``doc/ccii.rst``, section 16, ``signoff run`` on commit 3adbefe); the stretch rows stay open (``felqo:spec:ccii_follower_lag_deg``, ``felqo:spec:ccii_mirror_lag_deg``). Trimmed tracks and spaced exits took B from 108 fF to 52 fF; what remains is the wiring of the tiling across the array and up the exit bank. Not built yet: the path cells' layout, whose rows allow 4° (``felqo:cell:ccii``).
   * - R11
     - Real HV MOS bias doubles the conveyor lag, so the V1-to-V5 path lags 8° to 11° and a fixed lead leaves about ±2.5° over corners.
     - blocks the 3° row
     - Per-conveyor targets of 3° (follower) and 1.5° (mirror) at 800 MHz, met by gate-line filtering, denser units and small drain capacitance; a quadrature-error loop as the fallback.
     - Partly built: the path conveyors ``ccii_p`` and ``ccii_p_lz`` carry the levers (filtered gates, A branch at Ic/4 a side, every HBT unit at Ic/4, NMOS units of 2 µm by 0.5 µm), and the path bench ``ccii_path`` measures them in the path. Its rows are missed at slow_hot, 4.60° at 800 MHz against 4° (``qosc:spec:path_lag_deg/schematic``), with 47 attempts recorded in ``doc/ccii.rst``, section 13; the emitter zero meets 4° but needs 13% to 29% more Ic, beyond the plan's supply budget. The per-conveyor stretch rows of ``ccii_p`` are missed at 4.1° to 5.0° and 2.4° to 3.1° (``felqo:spec:ccii_p_follower_lag_deg``, ``felqo:spec:ccii_p_mirror_lag_deg``), against 8.7° to 10.6° and 3.4° to 4.4° for ``ccii``. After extraction: the ``ccii`` rows run on the extracted block at the three corners (``doc/ccii.rst``, section 16), where the follower and mirror lags at 800 MHz and 502 Ω are 24.1° to 25.5° and 11.8° to 12.8°, about 2.6 and 3.2 times the schematic's. Not built yet: the path cells after extraction (``felqo:cell:ccii``).
   * - R12
     - At VCM = 1.60 V the X and Z sources keep only 0.195 V at slow_hot and 2.25 V.
     - degrades swing and the slow corner
     - VCM_Y centred at 1.50 V.
     - Built: ``ccii_op`` prints Vds − Vdsat of every bias unit at VCM = 1.50 V, and the row ``ccii_margin_v`` (at least 0.1 V) holds the schematic: worst 0.369 V on the PMOS sources at slow_hot and 800 MHz (``make characterise`` on 735cf1a). The layout item stands in ``qosc:spec:ccii_margin_v``.
   * - R13
     - The NMOS that feeds the PMOS reference runs 0.6 to 0.8 V above the sinks' drain bias, so every source runs 9% to 20% high and the offset reaches +10 to +18 mV.
     - degrades the output DC level rule
     - Every reference branch at the drain bias of the devices that it sets, or cascoded.
     - Built: the PMOS feed MR2 draws through QR, a unit follower from B, so it sits at the sinks' drain bias at every corner (``make characterise`` on 11da766, ``doc/ccii.rst``, section 1). Row ``ccii_offset_mv`` holds the schematic: worst 2.84 mV at slow_hot (``make characterise`` on 735cf1a). The 40-sample row ``ccii_offset_mc_mv`` is missed (``qosc:spec:ccii_offset_mc_mv/schematic``).
   * - R14
     - The lags were read at 700 µA, but the 800 MHz point needs 269 to 525 µA, where the path lags about 16° and up to 19.6° at the MIM crossings.
     - blocks the 3° row at the crossings
     - Lags tabulated at each corner's own band-edge current and at the crossings.
     - Partly built: every conveyor row runs at Rx = 1004 Ω and 502 Ω, with the bench finding each corner's own Ic (167 to 564 µA). Row ``path_lag_crossing_deg`` runs the path bench at the MIM crossings, 452 Ω and 552 Ω at 800 MHz, at all three corners: 3.19° to 4.95°, missed at slow_hot and at tt on 552 Ω (``qosc:spec:path_lag_crossing_deg/schematic``, ``doc/ccii.rst``, section 12). Not built yet: the crossings of the oscillator (``felqo:study:crossings``).
   * - R15
     - With short Z sources the node-5 loss lead moves from 0.19° to 1.3° over corners.
     - degrades the 3° row
     - Long-channel Z sources wherever Z lands on node 1 or node 5.
     - Built: cell ``ccii_lz`` with a Z source of twice the unit's length. ``ccii_ac`` prints Rz of both cells, static and at 800 MHz: the lead at 800 MHz on 0.12 pF stays within ±0.21° for ``ccii_lz`` and 0.28° to 0.74° for ``ccii`` (``make characterise`` on 11da766, ``doc/ccii.rst``, section 8). Not built yet: the ``iq`` bench.
   * - R16
     - A CCII3 lag of 7° puts the steady R4/R2 near 0.75, below the amplitude loop's floor of 0.8.
     - blocks the amplitude row at fast_cold
     - The loop reaches down to R4/R2 = 0.5; CCII3's lag with the VCM_X return is measured.
     - Built: ``ccii_ac`` prints the phase of the Z current per Vy with X returned through 1 kΩ and 3.5 pF, 2.5° to 4.5° at the band points (``make characterise`` on 11da766, ``doc/ccii.rst``, section 8). Not built yet: the oscillator's ``op`` bench and the amplitude loop (``felqo:cell:qosc``).
   * - R17
     - A Gilbert-cell quadrature detector at 25 mV moves its null by 2.5° for each 1% of load mismatch.
     - degrades the fallback
     - Chopped multiplier or matched gain stages; it gets a design review of its own before it is built.
     - Not built: a fallback only.
   * - R18
     - A single-unit Q4 leaves the output mirror without a common centroid and spoils the halving fault.
     - degrades the centroid invariant and the fault gate
     - Q4 and Q5 of two units each; density taken on Q3.
     - Partly built: ``ccii`` holds Q4 and Q5 as two units each, and ``hbt_mirror`` tiles them about one centroid. The path cells ``ccii_p`` and ``ccii_p_lz`` hold one unit each, as the plan allows for a path conveyor, chosen from the unit study (``doc/ccii.rst``, section 14); their mirror is left out of the centroid groups, and the halving fault stays on CCII3, which is ``ccii_lz``. The layout of ``ccii`` is built: its HBT array ``ccii_hbt`` holds Q3, Q4, Q5 and D3 each about the array centre and Q1 with Q2 side by side about it, and the centroid check passes on it (0.0 nm between group centroids, ``make checks``). Not built yet: the layouts of ``ccii_lz`` and the path cells, and the halving fault (``felqo:cell:ccii``, ``felqo:fault:halve_ccii3_mirror``).
   * - R19
     - The per-conveyor lags overstate the I/Q error twofold, and a low-current G5 carries its own offset into node 5.
     - blocks the 3° row through G5
     - The path lag (4° or less) is the figure designed to; G5 with its offset nulled, near the path conveyors' density.
     - Partly built: the path bench ``ccii_path`` (V1 through the floating resistor of CCIIa and CCIIb and CCII2 into an AC ground, the bench finding Ic on CCII2's Rx) and the rows ``path_lag_deg`` and ``path_lag_crossing_deg`` at three corners, missed at slow_hot at 4.60° and 4.95° (``qosc:spec:path_lag_deg/schematic``, ``qosc:spec:path_lag_crossing_deg/schematic``). A second simulation, node 5 on 0.12 pF, leads V1 by 90° less the path lag plus the loss lead within 2·10⁻⁵° (``tests/test_ccii.tcl``). Not built yet: the extracted resistors, G5 and the ``iq`` bench (``felqo:cell:res_float``, ``felqo:cell:qosc``).
   * - R20
     - Mismatch turns Z error currents into X currents, spreads f0, the I/Q error and the amplitude ratio.
     - blocks the Monte Carlo rows
     - DC servos, loop devices sized for 5 mV over 40 samples, more output-mirror units.
     - Partly built: ``ccii_op`` prints the Z error current, σ 5.2 µA at 400 MHz and 10.4 µA at 800 MHz over 40 samples (``make characterise`` on 11da766, ``doc/ccii.rst``, section 9), and the offset row over 40 samples is missed at 13.0 mV for ``ccii`` and 23.0 mV for ``ccii_p`` (``qosc:spec:ccii_offset_mc_mv/schematic``, ``qosc:spec:ccii_p_offset_mc_mv/schematic``). The path cells' Z error current has σ 14.7 µA at 800 MHz (``doc/ccii.rst``, section 9). Not built yet: the servos and the ``iq`` rows.
   * - R21
     - Servos on the same node close an undamped second loop through the cross gains.
     - blocks the phase and amplitude rows
     - Cross-paired servos, a DC-gain bench and a servo transient.
     - Not built yet (``felqo:cell:qosc``).
   * - R22
     - CCII3's long-channel Z source cannot carry the node-1 trim of up to 77 µA.
     - degrades the worst samples
     - A separate two-way trim scaled from ITUNE.
     - Not built yet (``felqo:cell:qosc``).
   * - R23
     - A slow servo takes 40 ns or more, and growth from noise is lost in 7 of 40 samples.
     - degrades the stretch yield row
     - A fast start mode and parallel units where they cost no lag.
     - Not built yet (``felqo:spec:startup_yield``).
   * - R24
     - An rppd and MIM low-pass on node 5 adds a lead of 0.95° to 1.9°.
     - degrades the 3° row at 400 MHz
     - Sense through a high-impedance HBT pair and filter after it.
     - Not built yet (``felqo:cell:qosc``).
   * - R25
     - The amplitude ratio follows the mirror gains, which no DC servo trims; two-plus-two mirrors give 0.72 dB σ.
     - blocks the Monte Carlo amplitude row
     - Parallel units where they cost no lag; α σ tabulated against mirror lag before the counts are fixed.
     - Partly built: rows ``ccii_alpha_mc`` and ``ccii_p_alpha_mc`` over 40 samples, missed with σ 0.091 for the two-unit mirror of ``ccii`` and 0.121 for the one-unit mirror of ``ccii_p`` (``qosc:spec:ccii_alpha_mc/schematic``, ``qosc:spec:ccii_p_alpha_mc/schematic``). ``make path-units`` tabulates the path cell at one to four mirror units a side: mirror lag 2.70° to 6.00°, path lag 4.60° to 10.86°, α σ 0.121 to 0.074 and the implied amplitude-ratio σ 0.85 dB to 0.60 dB (``doc/ccii.rst``, section 14). One unit is kept, because each further unit costs 2.1° of path lag. Not built yet: the ``iq`` amplitude row (``qosc:spec:iq_amplitude_mc_db``).
   * - R26
     - With the servos the amplitude ratio still misses 1 dB in 4 to 7 of 40 samples.
     - blocks the Monte Carlo amplitude row
     - Left as the oscillator's open design question, with candidates weighed in the plan.
     - Not built yet (``qosc:spec:iq_amplitude_mc_db``).
   * - R27
     - A balance trim on CCII3 moves f and so shifts the I/Q phase.
     - blocks the 3° row
     - G5 biased from CCII3's branch, or a frequency-neutral trim.
     - Not built yet (``qosc:spec:iq_phase_mc_deg``).
   * - R28
     - Trimmed parts need about 6.7:1 of ITUNE, beyond the planned range.
     - blocks the tuning rows on trimmed parts
     - Size ITUNE from the trimmed spread or trim without moving f.
     - Not built yet (``qosc:spec:tune_high_mhz``).
   * - R29
     - A widened ITUNE maximum draws 5.9 to 6.7 mA.
     - blocks the 6 mA row
     - A frequency-neutral trim, or 4.9 mA at the 800 MHz point.
     - Not built yet (``qosc:spec:idd_ma``). The conveyor draws 1.47 to 1.50 times Ic, 0.83 mA at slow_hot and 800 MHz (``make characterise`` on 11da766, ``doc/ccii.rst``, section 10).
   * - R30
     - A unit-HBT squarer at 25 mV reads about 1.5 dB of its own mismatch.
     - blocks the Monte Carlo amplitude row
     - Gain ahead of detection, swapped chains, 40-seed detector run.
     - Not built yet (``felqo:cell:qosc``).
   * - R31
     - A fast servo start mode adds growth at f0 and steps the amplitude loop when it ends.
     - blocks the 50 ns row
     - The start mode fades, and normal-mode unity gain stays below f0/1000.
     - Not built yet (``qosc:spec:startup_ns``).

2 Second review of the plan
===========================

The cases below were found by a second reading of the plan and the
specification. Each held for the plan, and none of the parts that it
concerns is built yet, so each stands in ``signoff/pending`` and its rule is
written into ``doc/bench_plan.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A signed phase error or amplitude ratio passes a row that has only a maximum. ``signoff`` refuses a value that meets a lone maximum by its sign alone, so a phase of −15° fails there, but it exempts figures in dB, so a signed −2 dB amplitude mismatch passes.
     - blocks the I/Q rows
     - ``phase_error_deg`` and ``amplitude_mismatch_db`` are printed as magnitudes. Signed copies are printed under other names.
     - Not built yet (``felqo:case:iq_magnitude``). No simulation serves before the ``iq`` bench exists.
   * - S2
     - With Q3 at twice the density of Q4 the loop offset is about −18 mV. Z2 carries no DC, so the offset sets the output DC levels. By the node currents of the case (not simulated here) OUTI sits about 51 mV above VCM_Y, beyond its 25 mV swing.
     - blocks the output levels and the envelope sensing
     - Q3 of four units, so that Q3 and Q4 run at equal density. Envelope detector coupled through capacitors. The ``op`` bench prints both output DC levels against a limit.
     - Run ``make study``, deck ``ccii_offset`` (27 °C, Ic = 300 µA, ideal bias): loop offset −19.6 mV with Q3 of two units against a hand −Vt·ln 2 = −17.9 mV, and −0.19 mV with four units. Test ``ccii_offset study agrees with -Vt ln 2``. ``cells/ccii.spice`` draws Q3 and its diode with four units each, and row ``ccii_offset_mv`` holds it to 5 mV (``doc/ccii.rst``). The block rule is not built yet (``felqo:case:outi_dc_level``).
   * - S3
     - A dead oscillator prints ``f_low_mhz`` = 0, which passes the row with a maximum of 400 MHz.
     - blocks the tuning rows
     - A run with no sustained oscillation prints ``f_low_mhz`` = 1e6 and ``f_high_mhz`` = 0.
     - Not built yet (``felqo:case:tune_dead_low``).
   * - S4
     - ``started`` is 1 for a run that settles after 50 ns, so late starters count as yield.
     - blocks the start-up yield row
     - ``started`` is 1 only when ``t_start_ns`` is at most 50. The bench length is fixed at 100 ns.
     - Not built yet (``felqo:case:startup_late``).

3 Findings of the leaf-cell work
================================

The cases below were found while the MOS, MIM and rppd leaves and the
wide-metal check were built. Each row gives what failed, its severity, the
fix or the reason for none, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Magic cuts each cell's contacts on the cell's own grid, so the end cut of a straight ring segment fell 0.15 um from a corner cut (Cnt.b, 0.18 um). ``rppd_pair`` failed drc with 8 such errors, and the HBT rings passed only because their lengths happened to fit.
     - blocks drc
     - Straight segments keep their contacts 0.18 um from both ends, with diffusion and Metal1 running on to the corners.
     - ``drc`` on every tiling in ``signoff run``.
   * - L2
     - Magic's GDS output writes no EXTBlock for an rppd body, and the kit deck passes a bar without it, because its Rppd.c and Rppd.d rules start from EXTBlock.
     - blocks the rppd model's validity
     - ``rppd_unit`` sets Magic's mask hints for EXTBlock and pSD over the full unit width, 0.18 um beyond the poly.
     - Tests ``rppd_pair EXTBlock covers every rppd bar by 0.18 um`` and ``rppd_pair without EXTBlock covers no bar``.
   * - L3
     - A thin-oxide tap ring around an HV row fails TGO.b against the oxide that Magic grows around the outer dummy diffusion.
     - blocks drc
     - The MOS rings use the thick-oxide tap types, so the ring lies in the same ThickGateOx.
     - ``drc`` on ``mos_nmirror`` and ``mos_pmirror``.
   * - L4
     - The kit's M1.e and Mn.e measure with KLayout's default shielding, so two wide lines facing each other at too small a space pass.
     - degrades drc
     - The own wide-metal check runs without shielding.
     - Wide-metal test of two wide Metal2 lines 0.235 um apart (``doc/checks.rst``, Section 7).
   * - L5
     - The two members of the first ``mim_array`` coupled by 11.5 fF through their adjacent tracks, against about 77 fF of MIM a member. A matched C1 and C5 array would couple node 1 to node 5.
     - degrades a MIM array whose members carry different signals
     - Shielded bands: a tie track follows every member track, and the vss exit lies between the ca and cb exits. The extracted coupling fell to 1.9 fF, and the array grew from 406.35 to 436.92 um².
     - Test ``mim_array runs no two member nets on neighbouring tracks``; the extracted netlist of ``mim_array`` in every ``signoff run``, on which no limit is set.

4 Findings of the conveyor work
===============================

The cases below were found while the conveyor schematic and its benches
were built. Each row gives what failed, its severity, the fix or the reason
for none, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ngspice's AC analysis of the self-heating npn13G2 gives the thermal term with the wrong sign: one unit at 72 µA shows a static output conductance of 2.70 µS and an AC one of −1.41 µS at 1 Hz.
     - blocks the 1 MHz figures
     - The 1 MHz figures come from two operating points, which is valid because a unit's thermal pole lies near 33 MHz. The lags come from AC analyses at 400 MHz and above.
     - Study deck ``benches/study/hbt_thermal_ac.sp`` (``make study``), which shows both slopes with self-heating on and off.
   * - C2
     - The follower QR that runs the PMOS feed at the sinks' drain bias also carries the B signal into the PMOS gate line through MR2's output conductance, so the X and Z sources move with Vy by 2·gr (0.5% of 1/Rx at tt and 502 Ω, ``make characterise`` on 11da766).
     - degrades the gain and the Z current
     - None yet: the coupling is counted in the gain and Ry expressions (gr), and filtering the base of QR is a lever of the path lag study.
     - Test ``ccii gain and Ry with the reference feed conductance by hand``; ``doc/ccii.rst``, section 11.
   * - C3
     - A dead conveyor leaves its emitter nodes floating, and the operating points after the search found no solution, which would void the run rather than fail the rows.
     - degrades the dead-conveyor rule
     - Both decks run nothing after a failed search. ``ccii_ac`` prints α 0, gain 0 and every lag 180°, ``ccii_op`` an offset of 1000 mV, and the post VCE 99 V and margin −1 V.
     - Tests ``ccii_op prints failing numbers for an unbiased conveyor`` and ``ccii_ac prints failing numbers for an unbiased conveyor``.
   * - C4
     - A review of the benches found that ``ccii_op`` went on with its operating points after a failed search. At 0.8 V of supply they aborted, which voids the run, and the VCE lines printed a stale 0, which passes its row.
     - degrades the dead-conveyor rule
     - ``ccii_op`` runs nothing once dead and prints failing device figures, and the post reads ``dead`` before it picks a worst.
     - Test ``ccii_op prints failing numbers for a conveyor at 0.8 V, too low to bias``.
   * - C5
     - The same review found that a conveyor that is biased but saturated (1.4 V of supply) counted as live: its offset was far beyond its row while its VCE row passed.
     - degrades the dead-conveyor rule
     - An offset beyond 100 mV with X open marks the conveyor dead.
     - Test ``ccii_op prints failing numbers for a conveyor at 1.4 V, biased but saturated``.
   * - C6
     - The same review found that the expressions took the typical re and rb at every corner, so half of the corner spread of the Rx ratio (0.974 to 1.029, ``make characterise`` on 735cf1a) was the card's corner factors.
     - degrades the Rx ratio row
     - The post takes re and rb at the run's HBT corner, from the factors of the kit's corner sections. The ratio now runs from 0.989 to 1.013.
     - Tests ``ccii unit resistances at each HBT corner`` and ``ccii post takes re and rb at the HBT corner``; ``make characterise`` on 11da766.
   * - C7
     - The same review found that no test ran ``ccii_ac`` on a working conveyor, so a flipped α, a flipped lag or a halved Rx passed every case.
     - degrades the tests
     - A live case at tt and 502 Ω checks the found Ic, α, the gain, the Rx ratio and the sense of the lags.
     - Test ``ccii_ac at 502 ohm and tt holds its rows and lags in their sense``.
   * - C8
     - A fault draw at review (16 single-line changes from a fixed seed, each tested by ``make test`` in a copy) left one change alive: a D3 unit dropped from ``ccii_lz``. No row measured ``ccii_lz``, so a defect in its loop that still converged passed. A Q5 unit dropped from it was caught only because the unbiased test cell failed to converge.
     - degrades the rows of the node-1 and node-5 conveyor
     - Every conveyor row runs on ``ccii_lz`` too, as a row of its own (``ccii_lz_*``, ``lz = 1`` in both benches), and the conveyor pair check fails when the two schematics differ outside the Z source or when the two Z sources differ in W/L.
     - The ``ccii_lz_*`` rows of every ``signoff run``; ``make checks`` (``checks/ccii_pair.tcl``); tests ``a D3 unit dropped from ccii_lz fails the pair check`` and ``a Q5 unit dropped from ccii_lz fails the pair check``, on the planted patches ``tests/faults/lz_drop_d3_unit.patch`` and ``tests/faults/lz_drop_q5_unit.patch``.
   * - C9
     - A failed layout step printed the last lines of the Magic log, where the tool's start-up lines came before the project's own error, so the structure and key that failed were easy to miss.
     - degrades the build messages
     - The layout, netlist and PCell steps write their own error as a ``felqo:`` line, and ``lib/step.sh`` prints those lines first, then the rest of the log's end.
     - Test ``a failed layout step prints the structure and key before Magic's lines``.
   * - C10
     - The README named no list of the make targets.
     - degrades the set-up
     - ``make help`` lists every target with a line each, and the README names it.
     - Test ``make help names every phony target``.
