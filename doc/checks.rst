=========================
Own layout checks of Felqo
=========================

1 Design
========

Three layout checks are the project's own, because ``signoff`` does not make
them: the centroid check, the guard-ring check and the latch-up rule LU.b.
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

Exit status 0 is a pass and 1 a failure of the rule. Status 2 means that
the input could not be judged (a missing or garbled GDS or description, a
missing cell, an unset ``PYTHON_EXE``, a line that does not parse, a crash),
and it stops the build as a failure does.

2 Centroid check
================

A unit of an npn13G2 structure is found by its emitter window (EmWind)
inside a TRANS marker, and its position is the window's centre. Its
emitter is the Metal1 over the window, its collector the Metal1 over the
contacts on collector Activ, and its base the Metal1 over the contacts on
the nSD-blocked base. Each terminal is traced through the vias to the port
labels. A unit whose three terminals reach the labels of one member's nets
belongs to that member, and a unit with all three on the tie net is a dummy.
A unit that fits neither, or a member whose unit count in the layout
differs from its ``units``, fails the check.

The centroid of a group is the mean position of all units of its members.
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

5 Results on the tilings
========================

The results below are from ``make checks`` on commit d804959
(``build/checks/``), and the same lines are printed by ``.ci/run`` on a clean
clone of that commit.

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

6 Planted cases
===============

The planted layouts are made at test time from the built tilings by
``tests/cases/edit_layout.py``, and the LU.b layouts by
``tests/cases/lu_b_layout.py``. No GDS is committed. The cases just past
each limit are listed in the following table, with the tests in
``tests/test_checks.tcl`` and ``tests/test_lu_b.tcl``.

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

Each check also stops with status 2 on a missing GDS, a garbled GDS, a
missing cell and a missing or garbled description, and the test runner
lists no miss for these files.

7 Faults
========

Two faults of the specification are ``[[fault]]`` entries of
``signoff/qosc.toml``, each a patch in ``tests/faults/`` that ``signoff``
applies to a copy of the project. Both are caught in every ``signoff run``,
as the following table gives for the run of ``.ci/run`` on commit d804959.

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

8 Gradient bench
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

9 Not checked
=============

The checks below are not made yet or not made here.

- Wide-metal spacing is not built (``felqo:check:wide_metal``).
- Unit recognition exists for npn13G2 only. A description of another device
  stops the centroid check with a message until its leaf cell lands.
- The guard-ring check asks for one contact in the loop, not for a contact
  pitch along it.
- The line of four in the gradient bench passes no DRC or LVS, because it
  serves only as a set of positions.
