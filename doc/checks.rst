==========================
Own layout checks of Felqo
==========================

1 Design
========

Four layout checks are the project's own, because ``signoff`` does not make
them: the centroid check, the guard-ring check, the latch-up rule LU.b and
the wide-metal spacing check.
Each reads the built GDS and judges geometry, never the pattern that the
description asks for, so a tiler bug is caught as a layout fault. They run
on every tiling of ``structures/`` in ``make checks``, which ``make test``
and CI call. Each writes ``build/checks/CELL.CHECK`` on a pass, and the
build step stops with the cell and the check named on a fail.

The geometry is read by KLayout's Python module (``PYTHON_EXE``, by default
``python3``). The Tcl front ends read the structure descriptions with the
``felqo`` package and hand the KLayout scripts only what the description
says of the nets. The files are listed in the following table.

.. list-table::
   :header-rows: 1

   * - File
     - Purpose
   * - ``checks/sg13g2.py``
     - SG13G2 layer numbers, and flat net tracing from Metal1 to TopMetal2 with the label strings of every net
   * - ``checks/gds_units.py``
     - unit devices of one cell, each with its position and the labels on its terminals
   * - ``checks/units.tcl``
     - runs the scripts, parses what they print, assigns units to members
   * - ``checks/centroid.tcl``
     - centroid check
   * - ``checks/gds_rings.py``, ``checks/guard_ring.tcl``
     - guard-ring check
   * - ``checks/lu_b.py``
     - LU.b rule
   * - ``checks/wide_metal.py``
     - wide-metal spacing
   * - ``checks/ccii_pair.tcl``
     - conveyor pair check on the schematics, not on a GDS: the pairs ``ccii`` and ``ccii_lz``, and ``ccii_p`` and ``ccii_p_lz``, each alike outside the Z source (the conveyor datasheet, Section 2)

Exit status 0 is a pass and 1 a failure of the rule. Status 2 means that
the input could not be judged (a missing or garbled GDS or description, a
missing cell, an unset ``PYTHON_EXE``, a line that does not parse, a crash),
and it stops the build as a failure does.

2 Centroid check
================

``checks/gds_units.py`` finds the unit devices of a cell in its GDS, each
with a position and the port labels that its terminals reach through the
vias. It recognises each device as the following table gives.

.. list-table::
   :header-rows: 1

   * - Device
     - One device is
     - Position
     - Terminals read
   * - npn13G2
     - an emitter window (EmWind) inside a TRANS marker
     - window centre
     - emitter over the window, collector over the contacts on collector Activ, base over the contacts on the nSD-blocked base
   * - sg13_hv_nmos, sg13_hv_pmos
     - a gate finger (GatPoly over Activ)
     - finger centre
     - the contacts of the diffusion on each side (as d and s, sorted), and the contacts of its poly off Activ (g)
   * - cap_cmim
     - a MIM shape
     - MIM centre
     - TopMetal1 (t) and Metal5 (b) at the centre
   * - rppd
     - a resistor body (PolyRes)
     - body centre
     - the contacts of the bar's two heads (as p and n, sorted)

A finger's drain and source, and a bar's two ends, cannot be told apart by
geometry, so both the units and the members are compared with those two
nets sorted. A MOS unit is two fingers, so a MOS member must show twice its
``units`` in fingers. A device whose nets are those of a member belongs to
that member, and one whose nets are those that the leaf gives a dummy (all
on the tie net, or for a MOS end finger the tie net and the shared source)
is a dummy. A device that fits neither, or a member whose device count in
the layout differs from its ``units``, fails the check.

The centroid of a group is the mean position of all devices of its members.
The greatest distance between two group centroids must be under 5 nm (one
grid step), so a centroid that is one grid step off fails. A description
without groups (``hbt_pair``) is reported with its unit counts and passes.

3 Guard-ring check
==================

The box of a structure is the extent of its Activ and Metal1, placed as the
GDS places it. The ring is tap diffusion under Metal1: Activ with pSD outside
NWell for ``ptap``, Activ in NWell without pSD for ``ntap``. A placement
passes when all of the following hold.

- The tap and Metal1 inside the box form a closed loop whose outline is the
  box, with every device marker (TRANS, EmWind, GatPoly, MIM, PolyRes) inside
  it.
- The loop holds at least one contact.
- The ring material joined to the loop stays inside the box, and no other
  structure's box overlaps or touches this one, so no side is shared.
- The loop's Metal1 is traced to a label of the ring net of the description.

A failure names the side along which the loop is broken, the structure that
shares a side, or the net that the ring reaches instead.

4 LU.b rule
===========

Every part of an N+ area outside a well must lie within 20 um of a
substrate tie. N+ is Activ without pSD and without nSD block, outside NWell,
as in the kit's own derivation, so the HBT collector contacts are judged
too. A substrate tie is Activ with pSD outside NWell that holds a contact.
The ties are grown by a 512-sided polygon inscribed in the 20 um circle,
which is exact along the axes and at most 1.5 nm short elsewhere, and any
N+ left outside fails. The kit's own LU.b judges only the N+ of FETs and
asks only that an area touch the grown tie.

5 Wide-metal spacing
====================

Every Metal1 to Metal5 and TopMetal2 shape must keep a minimum space to the
part of a line that is wider than a given width, where the facing edges run
parallel over more than a given length. The limits are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Layers
     - Space (um)
     - Line wider than (um)
     - Parallel run above (um)
   * - Metal1
     - 0.22
     - 0.3
     - 0
   * - Metal2 to Metal5
     - 0.24
     - 0.39
     - 1
   * - Metal1 to Metal5
     - 0.6
     - 10
     - 10
   * - TopMetal2
     - 5
     - 5
     - 50

The wide part of a layer is found by an opening, the merged metal sized
down by half the width and up again, so a line exactly as wide as the limit
is not wide. The space is measured with projection metrics from the wide
part to every shape of the layer, other parts of the same polygon included,
so a notch is judged as a space. Edges that meet only at a corner face over
no run and are not judged. The check refuses a database unit that does not
divide every space, run and half width exactly. The pass line gives the
number of wide lines found on each layer with metal, so a pass that judged
nothing can be seen.

The Metal1 rule is stricter than the kit's M1.e, which asks for the space
only over a run above 1 um. The kit's M1.e and Mn.e also measure with
KLayout's default shielding, and a wide line's own edge then shields the
line facing it, so two wide lines at too small a space pass there. The check runs without
shielding. TopMetal1 carries no wide-line rule here.

The tilings pass as the following table gives, from the ``make checks``
of ``make budget`` on commit 5ab2527. No line is wider than 10 um, and no tiling holds TopMetal2.

.. list-table::
   :header-rows: 1

   * - Tiling
     - Metal1 lines over 0.3 um
     - Metal2 lines over 0.39 um
     - Metal3 lines over 0.39 um
     - Metal4 and Metal5 lines over 0.39 um
   * - ``hbt_pair``
     - 37
     - 14
     - 6
     - none
   * - ``hbt_quad``
     - 49
     - 18
     - 8
     - none
   * - ``hbt_mirror``
     - 55
     - 20
     - 4
     - none
   * - ``mos_nmirror``
     - 1
     - 2
     - 4
     - none
   * - ``mos_pmirror``
     - 1
     - 2
     - 4
     - none
   * - ``mim_array``
     - 9
     - 2
     - 3
     - 8 and 8
   * - ``rppd_pair``
     - 1
     - 2
     - 5
     - none

The check is run on one cell as follows, and ``make widemetal`` runs it on
every tiling.

.. code-block:: sh

   $PYTHON_EXE checks/wide_metal.py gds=build/gds/hbt_quad.gds cell=hbt_quad

6 Results on the tilings
========================

The results below are from the ``make checks`` of ``make budget`` on
commit 5ab2527 (``build/budget/checks.txt``). The wide-metal results are in Section 5.

.. list-table::
   :header-rows: 1

   * - Tiling
     - Centroid
     - Guard ring
     - LU.b
   * - ``hbt_pair``
     - no groups; 2 member units, 10 dummies
     - closed ptap loop, tied to vss
     - 12 N+ areas, 13 ties
   * - ``hbt_quad``
     - groups Q1,Q3 and Q2,Q4 agree within 0.0 nm
     - closed ptap loop, tied to vss
     - 16 N+ areas, 17 ties
   * - ``hbt_mirror``
     - groups Q4 and Q5 agree within 0.0 nm
     - closed ptap loop, tied to vss
     - 18 N+ areas, 19 ties
   * - ``mos_nmirror``
     - groups MA, MB and MC agree within 0.0 nm; 14 member fingers, 2 dummies
     - closed ptap loop, tied to vss
     - 1 N+ area, 1 tie
   * - ``mos_pmirror``
     - groups MA,MB and MC agree within 0.0 nm; 8 member fingers, 2 dummies
     - closed ntap loop, tied to vdd
     - no N+ outside a well
   * - ``mim_array``
     - groups CA and CB agree within 0.0 nm
     - closed ptap loop, tied to vss
     - no N+ outside a well
   * - ``rppd_pair``
     - groups RA and RB agree within 0.0 nm; 4 member units, 2 dummies
     - closed ptap loop, tied to vss
     - no N+ outside a well

7 Planted cases
===============

The planted layouts are made at test time from the built tilings by
``tests/cases/edit_layout.py``, the LU.b layouts by
``tests/cases/lu_b_layout.py`` and the wide-metal layouts by
``tests/cases/wide_metal_layout.py``. No GDS is committed. The cases just
past each limit are listed in the following table, with the tests in
``tests/test_checks.tcl``, ``tests/test_lu_b.tcl`` and
``tests/test_wide_metal.tcl``.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
     - Result
   * - ``hbt_quad`` with Q1 moved 10 nm in x (group centroid 5.0 nm off)
     - centroid fails
     - fails, 5.0 nm
   * - ``hbt_quad`` with Q2 moved 10 nm in y
     - centroid fails
     - fails, 5.0 nm
   * - ``hbt_quad`` with Q1 moved 5 nm (2.5 nm off)
     - centroid passes
     - passes, 2.5 nm
   * - ``hbt_mirror`` with one Q5 unit moved 10 nm
     - centroid fails
     - fails, 5.0 nm
   * - ``mos_nmirror`` with the MA unit moved 10 nm
     - centroid fails
     - fails, 10.0 nm
   * - ``mos_pmirror``, ``mim_array`` and ``rppd_pair`` with one unit of a two-unit member moved 10 nm
     - centroid fails
     - fails, 5.0 nm
   * - three groups 7 nm apart, worst pair judged first, and judged last
     - centroid names the worst pair
     - names A,B and B,C
   * - three groups 5.0 nm and 4.9 nm apart
     - fails, passes
     - as expected
   * - ``hbt_quad`` with one straight ring segment removed (each side in turn)
     - ring fails, naming the side
     - as expected
   * - ``hbt_quad`` with the ring's vias to its exit removed
     - ring fails, not tied to vss
     - as expected
   * - ``hbt_quad`` with the ring's contacts removed
     - ring fails
     - as expected
   * - ``hbt_pair`` and ``hbt_mirror`` sharing a rung
     - both fail, shared
     - as expected
   * - the same with the shared rung deleted
     - both fail, open on the east and west side
     - as expected
   * - the same two rings touching, and 0.2 um apart
     - fail, pass
     - as expected
   * - N+ at 19.9 um, 20.0 um and 20.1 um along an axis, and at 19.9 um and 20.1 um on a diagonal
     - pass, pass, fail, pass, fail
     - as expected
   * - N+ at 5 um and 20.1 um, in both orders
     - fails, naming only the far area
     - as expected
   * - a line 5 nm wider than the limit width, with a neighbour at exactly the space and 5 nm closer (Metal1, Metal2, Metal3 at 0.6 um, TopMetal2)
     - pass, fail naming layer, space and place
     - as expected
   * - the neighbour 5 nm closer to a line exactly as wide as the limit, and over a run of exactly the limit (rules with a run)
     - pass, pass
     - as expected
   * - Metal4 and Metal5 at 0.235 um, Metal1 and Metal5 at 0.595 um to a line over 10 um
     - fail
     - as expected
   * - Metal1 at 0.215 um over a run of 5 nm, and corner to corner
     - fail, pass
     - as expected
   * - a notch of 0.235 um and of 0.24 um in one Metal2 polygon
     - fail, pass
     - as expected
   * - two wide Metal2 lines 0.235 um apart
     - fails, naming one place
     - as expected
   * - Metal2 neighbours at 0.235 um and 0.23 um, in both orders
     - fails, naming both
     - as expected

Each check also stops with status 2 on a missing GDS, a garbled GDS, a
missing cell and a missing or garbled description. The wide-metal check
also stops on a 10 nm database unit, which does not divide its half widths.
The test runner lists no miss for these files.

8 Faults
========

Four faults are ``[[fault]]`` entries of ``signoff/qosc.toml``, each a
patch in ``tests/faults/`` that ``signoff`` applies to a copy of the
project. All four are caught in every ``signoff run``, as the following
table gives for the whole run of ``make budget`` on commit 5ab2527 (the
first three) and for ``signoff run --only faults`` on commit 228d530
(``ccii_unrouted_b``, which came with the conveyor block).

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - ``open_quad_emitter``
     - the plan leaves out the emitter via of unit Q1_1 of ``hbt_quad``
     - ``lvs:hbt_quad``: port a lacks one npn13g2 emitter
   * - ``delete_guard_segment``
     - the north straight segment of every ring is not placed
     - ``make rings`` exits with 2 and prints "no closed ptap loop"
   * - ``cut_mim_spacing``
     - the unit placed as CB_1 of ``mim_array`` is drawn 1.1 um to the left, its MIM 0.34 um from that of CA_1
     - ``drc:mim_array/MIM.b`` (MIM space 0.60 um)
   * - ``ccii_unrouted_b``
     - the conveyor block leaves out the Metal3 run of net B, so the B source no longer reaches Q2, Q3 and QR
     - ``lvs:ccii``

9 Gradient bench
================

The bench ``benches/matching/quad_gradient.sp`` puts a linear Vbe gradient
of 1% of each unit's own operating Vbe for each 100 um across the loop
devices, as a source in series with each base. The positions are the
emitter centres read from the built GDS by the centroid check's own reader
(``benches/matching/offsets.tcl``), relative to the centroid of the four
members. Every loop device runs at 37.5 uA from ideal sources, so the bench
is a study and no block signs off on it. Two copies of the loop are
simulated, the tiled ``hbt_quad`` and a line of the same four units. The
line is a column (``benches/matching/hbt_quad_line.tcl``), because a single
row of Q1 to Q4 needs six top-band nets and ``hbt_unit`` carries three. The
loop offset is Vx − Vy = (Vbe2 − Vbe1) + (Vbe4 − Vbe3).

The figures below are from ``make study`` on commit d804959
(``build/study/quad_gradient/figures``). The gradient part is the offset
with the gradient less the offset without it (0.2026 mV in both copies,
from the base currents).

.. list-table::
   :header-rows: 1

   * - Figure
     - Tiled quad (mV)
     - Line of four (mV)
   * - gradient along x
     - −0.00031
     - 0
   * - gradient along y
     - −0.00003
     - −1.1440
   * - worst direction, sqrt(x² + y²)
     - 0.00031
     - 1.1440
   * - hand figure, 0.01·Vbe·((y2 − y1) + (y4 − y3))/100 um
     - 0
     - −1.1450

Vbe is 0.7623 V. The line's figure is 0.9992 of the hand figure, and the
quad's is 0.027% of the line's. The quad's geometric sum is exactly zero,
and the residue comes from the four units' slightly different Vbe. The test
``tests/test_gradient.tcl`` holds the line within 2% of its hand figure and
the quad below 1% of the line.

10 Not checked
==============

The checks below are not made yet or not made here.

- The kit deck does not notice a missing EXTBlock on an rppd bar. The leaf
  test ``rppd_pair EXTBlock covers every rppd bar by 0.18 um``
  (``tests/test_leaves.tcl``) reads it from the built GDS instead.
- The guard-ring check asks for one contact in the loop, not for a contact
  pitch along it.
- The line of four in the gradient bench passes no DRC or LVS, because it
  serves only as a set of positions.
