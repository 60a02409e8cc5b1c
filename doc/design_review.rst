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
     - Not built yet: ``iq`` bench and a ``ccii`` AC bench (``qosc:spec:iq_phase_deg``, ``felqo:check:small_signal``).
   * - R4
     - A resistor collector drop gives VCE1 = 2.01 V at minimum ITUNE, or VBC = +0.64 V on Q3.
     - blocks the VCE rule
     - Q1 and Q3 return through NPN diodes of their own size and current.
     - Not built yet: the ``op`` bench (``qosc:spec:vce_max_v``). The study deck ``ccii_offset`` already returns Q3 through diodes and gives VCE3 = 0.90 V at tt.
   * - R5
     - A Vbe-referenced VCM_Y rises above 1.75 V when cold, at 2.25 V.
     - degrades a row at a crossing
     - Vbe plus PTAT divider holding 1.60 V within ±50 mV.
     - Not built yet: the crossing study (``felqo:study:crossings``).
   * - R6
     - Q5 of one unit could not be halved cleanly, a dead oscillator read a short start-up, and shared ring rungs hid a deleted segment.
     - degrades the fault gate
     - Q4 and Q5 of two units each, failing numbers from dead runs, start-up against the target amplitude, rings that share no side.
     - Built: ``hbt_mirror`` holds Q4 and Q5 as two units each, and every tiling closes its own ring from its own four straight segments. The guard-ring check (``make rings``, ``doc/checks.rst``) runs on every tiling, and the tests ``guard ring fails two structures that share a rung`` and ``guard ring fails two structures whose shared rung is deleted`` cover the shared rung. The guard-ring check also passes on the MOS, MIM and rppd tilings, the PMOS row with its own ntap ring. The faults ``open_quad_emitter`` (caught by ``lvs:hbt_quad``), ``delete_guard_segment`` (caught by the ring check as the fault's command) and ``cut_mim_spacing`` (caught by ``drc:mim_array/MIM.b``) run in every ``signoff run``. Not built yet: the mirror-halving and bias faults, and the dead-run and start-up rules (``felqo:fault:halve_ccii3_mirror``, ``felqo:fault:shrink_ccii4_bias``, ``felqo:case:*``).
   * - R7
     - The core current reached 6.0 to 6.9 mA, and start-up from noise at minimum ITUNE took 109 ns.
     - blocks the 6 mA and 50 ns rows
     - Smaller node capacitance and amplitude, start-up at the 400 MHz point with R4/R2 = 1.6.
     - Not built yet: ``tune`` and ``startup`` benches (``qosc:spec:idd_ma``, ``qosc:spec:startup_ns``).
   * - R8
     - About 340 transients would run 3 to 10 times past 60 minutes on two cores.
     - blocks the CI limit
     - About 130 transients, kicks in place of ramps, one timed run of each bench.
     - Partly: ``doc/run_budget.rst`` records the build and the layout checks. The bench times are not measured yet, because no block bench exists.
   * - R9
     - Node 5 leads node 1, so a bench measuring from node 1 to node 5 reads 270°.
     - minor
     - Node 5 is OUTI and node 1 is OUTQ.
     - Not built yet: the ``iq`` bench (``qosc:spec:iq_phase_deg``).
   * - R10
     - 20 to 30 fF on the inner nodes gave −13.8° per conveyor and outputs 75° apart.
     - blocks the 3° row
     - A branch at Ic/4 a side in the V1-to-V5 path, bias devices sized for about 6 fF.
     - Not built yet: ``ccii`` AC bench before and after extraction (``felqo:cell:ccii``). The ``mos_row`` leaf that the bias rows will use puts each unit's drain between its two fingers, so a unit has one drain diffusion of 0.38 um by w/2.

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
     - Run ``make study``, deck ``ccii_offset`` (27 °C, Ic = 300 µA, ideal bias): loop offset −19.6 mV with Q3 of two units against a hand −Vt·ln 2 = −17.9 mV, and −0.19 mV with four units. Test ``ccii_offset study agrees with -Vt ln 2``. The block rule is not built yet (``felqo:case:outi_dc_level``).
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
