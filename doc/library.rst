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

Four leaves are drawn: ``hbt_unit`` (npn13G2), ``mos_row`` (sg13_hv_nmos
and sg13_hv_pmos), ``mim_unit`` (cap_cmim) and ``rppd_unit`` (rppd). The
core of ``hbt_unit`` is the kit's own npn13G2 (Nx = 1), produced at build
time by the kit's KLayout PCell (library SG13_dev) into
``build/kit/npn13g2_core.gds`` and read into Magic with ``gds readonly
true``, so the emitter stack is exactly the kit's. The core script refuses a
PCell whose emitter window or outline differs from the one that
``hbt_unit`` is drawn against. Everything else, the MOS, MIM and rppd
devices included, is painted by the leaf files ``lib/leaf_*.tcl`` with
Magic's own device types on the 5 nm grid.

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
     - rows of member names, top row first, one entry a unit; ``-`` is a dummy place inside the array
   * - ``groups``
     - sets of members whose combined centroids must agree (may be empty)
   * - ``dummies``
     - ``rows``, ``columns`` of the dummy ring and the ``tie`` net
   * - ``guard``
     - ``type`` (``ptap``, ``ntap`` or ``none``) and the ring ``net``
   * - ``exits`` (optional)
     - the order of the Metal3 exit slots, shared by the structures of a block; it holds every net of the structure, may hold nets of other structures, and ``-`` leaves a slot empty

The key ``nets`` is an addition to the plan's key list. It gives the port
order of the LVS netlist and makes an unknown net detectable. A description
is refused, with a message that names the structure and the key, when a key
is missing or unknown, the device or a terminal is unknown, a net is not in
``nets`` or is used by nothing, a member's placements in the pattern differ
from its ``units``, the pattern rows differ in length, a group names an
unknown member, or a single group is given. Each leaf adds refusals of its
own, listed with the leaf in Section 3. An npn13G2 structure must have a
ptap ring and must tie its dummies to the ring net, because every unit
straps its substrate ring to the tie track.

3 Leaf cells
============

3.1 hbt_unit
------------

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

3.2 mos_row
-----------

A MOS unit is one device of total width w, drawn as two fingers of w/2 with
the drain diffusion between them and a source column on each side (S G D G
S). Units abut left and right and share the source column on their common
edge, so every member of a row must have the same source net, and its body
must be the ring net. Each end of the row holds one dummy finger, half a
unit wide, with its gate and outer diffusion on the tie net. The two gates
of a unit are joined by poly below the diffusion and contacted under the
drain. The figures below are for the unit of both mirrors (w = 4.0 um,
l = 1.0 um), measured from the middle of the diffusion.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - fingers
     - 2 by 2.00 um, l = 1.00 um, order S G D G S
   * - diffusion between gates
     - 0.38 um (one column of 0.16 um contacts, 0.11 um to each gate)
   * - unit pitch, dummy width
     - 2.76 um, 1.38 um
   * - row pitch
     - 6.00 um (w/2 + 4.0 um; 0.6 um more with a third lower slot)
   * - gate strap
     - 0.30 um poly, 0.15 um below the diffusion, one contact under the drain
   * - Metal1 columns
     - 0.30 um; drain up and gate down at the unit centre, sources at ±1.38 um
   * - Metal2 tracks
     - four above the diffusion (drain and source nets), two below (gate nets), 0.30 um at 0.60 um pitch

Magic's thick-oxide types (hvnfet, hvpfet and their diffusions and
contacts) are used throughout, and Magic writes ThickGateOx 0.27 um around
every Activ. The guard ring uses the thick-oxide tap types as well (hvpsc
for the NMOS ptap ring, hvnsc for the PMOS ntap ring), because a thin-oxide
ring fails TGO.b against the oxide around the outer dummy. The PMOS ring
lies in an NWell that overlaps it by 0.62 um (NW.e1). The device line of a
unit is ``sg13_hv_nmos w=4u l=1u ng=2`` (a dummy ``w=2u ng=1``), and Magic's
two extracted fingers are merged by LVS. The leaf refuses a finger under
0.3 um or off the 10 nm grid, a gate shorter than 0.45 um (NMOS, Gat.a3) or
0.4 um (PMOS, Gat.a4), a ring of the other type, a second source net, a body
that is not the ring net, and a dummy count other than one finger a side.

3.3 mim_unit
------------

A MIM unit is one cap_cmim square with its Metal5 bottom plate and a Vmim
field under a TopMetal1 top plate. Each plate is taken down to a Metal1
column by a via stack beside the plate, the top plate through TopVia1 and a
Metal5 island, so that the tiler's Via1 on a Metal2 track reaches it. Units
abut on four sides, and no dummy is drawn. The figures below are for the
unit of ``mim_array`` (w = l = 5 um), measured from the MIM centre.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - MIM, Metal5 bottom plate
     - 5.00 by 5.00 um, 6.20 by 6.20 um (0.60 um enclosure)
   * - Vmim field under TopMetal1
     - 4.80 by 5.00 um, 12 cuts of 0.42 um
   * - Metal2 tracks
     - four a band, 0.20 um at 0.41 um pitch, shielded
   * - Metal1 columns
     - 0.31 um; top plate at x = 0 (upper band), bottom plate at x = 0.60 um (lower band)
   * - unit pitch
     - 6.44 by 10.29 um (66.3 um²)
   * - space to the next unit
     - MIM 1.44 um (x) and 5.29 um (y), Metal5 0.24 um, TopMetal1 1.64 um

The x pitch is set by the Metal5 plate space (M5.e, 0.24 um beside a plate
wider than 0.39 um) and the TopMetal1 space (TM1.b, 1.64 um). The bands are
shielded (Section 4), so a band of four slots carries two member nets, each
with a tie track beside it. The kit
model's 1.5 fF/um² and 40 aF/um give about 38 fF a unit by hand. The leaf
refuses a side off the 10 nm grid, a top plate narrower than TM1.a allows,
a Metal5 plate that would need slits, a MIM above 5625 um² (MIM.g), any
dummy, and a ring other than ptap.

3.4 rppd_unit
-------------

An rppd unit is one vertical bar of unsalicided p+ poly with a contacted
head at each end. The upper head reaches the upper band (terminal p) and
the lower head the lower band (terminal n). Units abut left and right, and
each end of a row holds one dummy bar with both heads on the tie net. The
figures below are for the unit of ``rppd_pair`` (w = 1.0 um, l = 4.0 um),
measured from the centre of the body.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - body (rppd, PolyRes)
     - 1.00 by 4.00 um
   * - heads (GatPoly)
     - 1.00 by 0.43 um, three 0.16 um contacts in a row 0.20 um from the body end (Rppd.c)
   * - SalBlock, pSD and EXTBlock
     - 1.40 by 4.00 um; 1.40 by 5.22 um
   * - Metal2 tracks
     - three a band, 0.30 um at 0.60 um pitch
   * - unit box
     - 1.40 by 7.60 um (x pitch w + 0.40 um)

Magic's GDS output of the kit technology writes no EXTBlock (111/0) for an
rppd body, and the kit deck does not notice its absence, because its Rppd.c
and Rppd.d rules start from EXTBlock. The leaf therefore sets Magic's mask
hints for EXTBlock and pSD on the unit cell, over the full unit width and
0.18 um beyond the poly at each end, so that the blocks of abutted bars
merge (EXTB.b). The test ``rppd_pair EXTBlock covers every rppd bar by 0.18
um`` reads the built GDS. The head contacts come out as square Cont, never
ContBar. The device line is ``rppd w=1u l=4u`` with the ring net as the
bulk terminal, and Magic extracts the same w and l. The leaf refuses a w or
l under 0.5 um (Rppd.a, Rppd.e) or off the 10 nm grid, any dummy count but
one bar a side, and a ring other than ptap.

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
cells narrower than its unit, and every role must span the same rows. The
outermost slot of each band carries the tie net. In ``mim_unit`` and
``rppd_unit`` every cell draws all tracks of both bands across its full
width, so abutted cells join them, and the tiler adds only a Via1 from a
column to the slot of its net. ``hbt_unit`` and ``mos_row`` answer
``trimmed``: they draw no tracks, and the tiler draws each signal track
only from the first Via1 of its net in that row to the net's exit, while
tie tracks run the whole row past every dummy and substrate strap. This
keeps Metal2 off the rest of the row, and on the conveyor it took the
extracted capacitance of node B from 108 fF to 60 fF (conveyor datasheet,
Section 16). A leaf
may ask for shielded bands, in which a tie track follows every signal
track, so that no two signal nets of a row run side by side (``mim_unit``
does).

The upper band of ``hbt_unit`` and of ``mos_row`` holds four slots, and a
fifth where a row carries four signal nets besides the tie (a row of
``mos_row`` grows one track pitch taller; ``hbt_unit`` fits the fifth slot
inside its unit height, so it refuses a row that needs a sixth). The unit
cell of a structure with a fifth slot gets its own name
(``hbt_unit_t5``, ``hvnmos_8000x1000_t5_unit``), so that the structures of
one block share leaf cells only where they are alike.

5 Tilings
=========

The tilings built so far are listed in the following table. Area is the
figure ``CELL.area_um2`` of the whole ``signoff run signoff/qosc.toml``
that ``make budget`` made, for the HBT tilings on commit 720254f and for
the others on the commit named in ``doc/run_budget.rst`` (the HBT figures
are the same in both). The hand figure is the plan's ring
outline grown by the layer that reaches farthest beyond the ring: pSD by
0.03 um around a thin-oxide ptap ring, ThickGateOx by 0.27 um around the
NMOS row, and NWell by 0.62 um around the PMOS row.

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
   * - ``mos_nmirror``
     - MC MB MC MA MC MB MC (1:2:4, groups MA, MB and MC)
     - 7 units and 2 dummy fingers
     - 29.12 by 9.34
     - 271.98
     - 271.98
   * - ``mos_pmirror``
     - MC MA MB MC (1:1:2, groups MA, MB and MC)
     - 4 units and 2 dummy fingers
     - 21.54 by 10.04
     - 216.26
     - 216.26
   * - ``mim_array``
     - CA CB / CB CA (groups CA and CB)
     - 2 by 2, no dummies
     - 18.64 by 23.44
     - 436.92
     - 436.92
   * - ``rppd_pair``
     - RA RB RB RA (groups RA and RB)
     - 4 units and 2 dummy bars
     - 15.76 by 10.46
     - 164.85
     - 164.85
   * - ``ccii_hbt``
     - Q3 Q4 Q5 Q3 / D3 D1 - D3 / - Q1 Q2 - / D3 - QR D3 / Q3 Q5 Q4 Q3 (groups Q1 with Q2, Q3, Q4, Q5, D3)
     - 6 by 7
     - 58.70 by 55.37 (LEF)
     - 3257.1
     - not worked
   * - ``ccii_nbias``
     - MC MC MA MC MC MR1 MR2 MC MC MA MC MC (groups MR1 with MR2, MA, MC)
     - 12 units and 2 dummy fingers
     - 52.78 by 11.40 (LEF)
     - 636.64
     - not worked
   * - ``ccii_pbias``
     - MZ MX MP MB MX MZ (groups MP with MB, MX, MZ)
     - 6 units and 2 dummy fingers
     - 34.46 by 16.64 (LEF)
     - 573.41
     - not worked

The three ``ccii_*`` tilings are the parts of the conveyor block
(Section 6). Their areas are from the ``signoff run`` on commit 06bbc34;
their outlines are the LEF sizes, which include the empty exit slots of
the block's exit order.

Every tiling passes the kit's KLayout DRC deck (density and antenna rules
aside, as ``signoff`` runs them only on finished tiles), LVS and extraction
in the same run, and the own centroid, guard-ring, LU.b and wide-metal
checks (``make checks``, ``doc/checks.rst``).

The first ``mim_array`` (commit 0502e4d) ran its ca and cb tracks side by
side, 0.21 um apart, and its extracted netlist coupled the two members by
11.5 fF, against about 77 fF of MIM a member by hand. With shielded bands
and the vss exit placed between the ca and cb exits, the extracted coupling
is 1.9 fF, and each member sees 18.7 fF of wiring to vss (``signoff run
--only drc,lvs,pex`` on mim_array, on commit bf80fa4).

The extracted ``hbt_mirror`` gives an X-to-Z DC transfer of
0.99747 at tt, 0.99372 at slow_hot and 0.99926 at fast_cold (bench
``mirror``, row ``mirror_alpha_dc``; per corner from ``signoff sim
signoff/qosc.toml mirror`` on commit 720254f). The loss is the two base currents that
X supplies, 1/(1 + 2/beta). The study deck ``benches/study/npn_beta.sp``
(``make study``) gives beta = 799 for one kit npn13G2 at 75 uA and 27 °C,
so the hand figure is 0.99750 against 0.99747 extracted.

6 Blocks
========

A block stacks structures on one exit bank and joins them on Metal3. Its
script in ``cells/`` (Magic Tcl, run by ``make``) holds a description whose
keys are listed in the following table, and calls ``lib/block.tcl``.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``structures``
     - the structure descriptions, top first
   * - ``exits``
     - the exit order, which every structure must give as its own ``exits``
   * - ``gap``
     - the distance between neighbouring guard rings, in nm
   * - ``routes``
     - the nets that leave more than one structure
   * - ``ports``
     - the port nets, in port order

Each structure is placed so that its exit bank falls on the block's slots,
so a net leaves every structure in the same column, and a routed net is one
Metal3 run from its lowest exit to its highest. The gap is measured between
the rings, so every run between neighbours has the same length, and a well
that reaches beyond a ring must fit in half of it. Each port is labelled in
the top cell on a Metal3 piece at the north end of its highest exit. The
script writes the ``.mag`` views, the GDS, the LEF (``lef write``) and a
report of the run lengths and areas (``build/blocks/NAME.routes``).

A block is refused, with a message that names the block and the step, when
a structure description is missing, a structure keeps another exit order, a
net that leaves two structures is not routed, a route leaves only one
structure, a port leaves no structure (its label would lie off metal), the
gap cannot hold a well, or a key is missing or unknown
(``tests/test_block.tcl``).

