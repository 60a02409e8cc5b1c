==========================================
Felqo leaf cells and tilings on IHP SG13G2
==========================================

1 Design
========

A matched structure is written once as a Tcl description in ``structures/``.
The tiler turns it into a plan (unit places, track slots, exits and guard
ring), and the same plan is drawn by Magic into ``.mag`` and GDS and written
as the LVS netlist, one device line a unit. LVS therefore compares unit
against unit, and a dummy is an ordinary unit with its terminals on the tie
net.

The first leaf cell is ``hbt_unit``. Its core is the kit's own npn13G2
(Nx = 1), produced at build time by the kit's KLayout PCell (library
SG13_dev) into ``build/kit/npn13g2_core.gds`` and read into Magic with
``gds readonly true``, so the emitter stack is exactly the kit's. Everything
around the core is drawn by ``lib/leaf.tcl`` on the 5 nm grid. The core
script refuses a PCell whose emitter window or outline differs from the one
that ``hbt_unit`` is drawn against.

2 Structure description
=======================

A description is a Tcl dictionary given to the command ``structure``. The
file is read in a safe interpreter and must hold exactly one structure,
named as the file. The keys are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``device``
     - ``npn13G2``, ``sg13_hv_nmos``, ``sg13_hv_pmos``, ``rppd`` or ``cap_cmim``
   * - ``unit``
     - size of one unit (``nx`` for an HBT, ``w`` and ``l`` for the others)
   * - ``nets``
     - every net of the structure, in port order
   * - ``members``
     - each member with ``units`` (its unit count) and the net of every terminal
   * - ``pattern``
     - rows of member names, top row first, one entry a unit
   * - ``groups``
     - sets of members whose combined centroids must agree (may be empty)
   * - ``dummies``
     - ``rows``, ``columns`` of the dummy ring and the ``tie`` net
   * - ``guard``
     - ``type`` (``ptap``, ``ntap`` or ``none``) and the ring ``net``

The key ``nets`` is an addition to the plan's key list. It gives the port
order of the LVS netlist and makes an unknown net detectable. A description
is refused, with a message that names the structure and the key, when a key
is missing or unknown, the device or a terminal is unknown, a net is not in
``nets`` or is used by nothing, a member's placements in the pattern differ
from its ``units``, the pattern rows differ in length, a group names an
unknown member, or a single group is given. An npn13G2 structure must have
a ptap ring and must tie its dummies to the ring net, because every unit
straps its substrate ring to the tie track (Section 3).

3 Leaf cell hbt_unit
====================

The unit box is the core outline grown by 0.2 um on all four sides. The
figures below are measured from the emitter centre.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - core outline (kit pSD)
     - x -3.35 to 3.35 um, y -3.33 to 3.78 um
   * - unit box, abutment pitch
     - 7.10 um by 7.51 um (53.3 um²)
   * - Metal2 tracks
     - 0.30 um wide at 0.60 um pitch, four above the emitter (y 1.2 to 3.0 um) and four below
   * - collector and emitter
     - Metal1 jogs at x = 0 and x = 1.5 um through the upper band
   * - base
     - Metal1 jog at x = 0 through the lower band
   * - substrate ring
     - contacted on its left and right legs, strapped to the outermost track of both bands

Every unit carries the same tracks and jogs, so a member differs from a
dummy only in the Via1 that joins each jog to a track. The outermost slot of
each band always carries the tie net. The other slots are given, row by row,
to the collector and emitter nets (upper band) and the base nets (lower
band) of that row's units, and spare slots carry the tie net too. A row may
therefore hold three signal nets in each band, and a description that needs
more is refused (key ``pattern``). The first tracks lie 0.24 um from the
kit's 1.85 um wide emitter Metal2, which is the kit's wide-line spacing
(M2.e).

4 Tiler
=======

The tiler places the pattern inside a ring of dummy units, one unit pitch
apart. Each row's tracks run on beyond the array to a bank of Metal3 exits,
one a net at 0.8 um pitch, which cross the guard ring so that every port can
be reached from the north and the south edges. Each port is labelled on its
exit at the north edge. The guard ring is a tap ring 0.8 um wide, 0.6 um
outside the array and exits, built from four corner segments and one
straight segment a side. The ring net reaches its own exit through stacked
Via1 and Via2 where the exit crosses the ring.

The tiler, the netlist writer and the own checks never name a device. They
ask the leaf of the structure's device (``lib/leaf_KIND.tcl``, namespace
``::felqo::leaf::KIND``) the questions in the following table, so a new leaf
is added without touching them.

.. list-table::
   :header-rows: 1

   * - Question
     - Answer
   * - ``accept``
     - refusals of the leaf's own (unit size, ring type, dummy counts, shared nets)
   * - ``cells``
     - the box of each cell role and the x places where it carries a Metal1 column through a track band
   * - ``bands``
     - first track, pitch, width and slot count of the upper and lower Metal2 bands, and the Via1 width
   * - ``terminal_band``
     - the band that each terminal reaches
   * - ``role``
     - the cell role at a grid place (unit, dummy, or a leaf's own, such as an end dummy)
   * - ``nets``
     - the net of every terminal of a unit or a dummy
   * - ``line``
     - the LVS device line of one placed unit
   * - ``ring``
     - the Magic tap type of the guard segments, and the well (with its margin) that an ntap ring needs
   * - ``draw``
     - draws the Magic cell of every role

Column widths come from the cells of the top row, so a leaf may have end
cells narrower than its unit, and every role must span the same rows. Every
cell draws all tracks of both bands across its full width, so abutted cells
join them, and the tiler adds only a Via1 from a column to the slot of its
net. The outermost slot of each band carries the tie net.

5 Tilings
=========

The tilings built so far are listed in the following table. Area is the
figure ``CELL.area_um2`` of the whole ``signoff run signoff/qosc.toml`` that
``make budget`` made on commit 720254f on 2026-12-24 (``doc/run_budget.rst``).
The hand figure is the plan's ring outline plus the 30 nm by which pSD
overlaps the ring's Activ on every side.

.. list-table::
   :header-rows: 1

   * - Tiling
     - Pattern
     - Grid with dummies
     - Outline (um)
     - Area, sign-off (um²)
     - Area, hand (um²)
   * - ``hbt_pair``
     - P1 P2
     - 4 by 3
     - 36.56 by 25.39
     - 928.26
     - 928.26
   * - ``hbt_quad``
     - Q1 Q2 / Q4 Q3 (groups Q1, Q3 and Q2, Q4)
     - 4 by 4
     - 38.16 by 32.90
     - 1255.5
     - 1255.46
   * - ``hbt_mirror``
     - Q4 Q5 Q5 Q4 (groups Q4 and Q5)
     - 6 by 3
     - 49.16 by 25.39
     - 1248.2
     - 1248.17

All three pass the kit's KLayout DRC deck (density and antenna rules aside,
as ``signoff`` runs them only on finished tiles), LVS and extraction in the
same run. The extracted ``hbt_mirror`` gives an X-to-Z DC transfer of
0.99747 at tt, 0.99372 at slow_hot and 0.99926 at fast_cold (bench
``mirror``, row ``mirror_alpha_dc``; per corner from ``signoff sim
signoff/qosc.toml mirror`` on the same commit). The loss is the two base currents that
X supplies, 1/(1 + 2/beta). The study deck ``benches/study/npn_beta.sp``
(``make study``) gives beta = 799 for one kit npn13G2 at 75 uA and 27 °C,
so the hand figure is 0.99750 against 0.99747 extracted.
