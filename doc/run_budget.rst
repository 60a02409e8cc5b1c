==========
Run budget
==========

1 Design
========

CI must end within 60 minutes on two cores. The plan holds the layout build
to 5 minutes, the unit tests and own checks to 5 minutes and the whole
``signoff run`` to 40 minutes. The figures below are wall times from
``make budget`` (``lib/budget.sh``), run on commit 5ab2527 on 2026-12-24
under ``taskset -c 0,1``, so that it had the two cores of a CI machine.
The same script gave drc times of 14.7 to 17.7 s a tiling on commit 543d361
and 7.5 to 7.9 s on commit 720254f, on other machines of the same kind, so
the check times below vary about twofold between machines.

``make budget`` cleans ``build/``, times ``make all`` on one job, the own
checks, the studies and the unit tests, then times ``signoff run --only
CHECK`` for each tiling alone, from a one-cell copy of the configuration
under ``build/budget/``. Each check time therefore holds the start of
``signoff`` itself, about half a second. The whole run is ``signoff run
signoff/qosc.toml`` with every check, the ``mirror`` bench at three corners
and the three faults among them.

2 Build, own checks and tests
=============================

The times of the build, the own checks, the studies and the unit tests are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time (s)
   * - ``make all``: npn13G2 core by PCell, seven layouts by Magic, seven LVS netlists
     - 4.2
   * - ``make checks``: centroid, guard ring, LU.b and wide-metal spacing on seven tilings
     - 4.7
   * - ``make study``: ``npn_beta``, ``ccii_offset``, and ``quad_gradient`` with its line layout
     - 0.8
   * - ``tclsh tests/run.tcl``: 215 unit tests
     - 31.3

3 Sign-off checks by tiling
===========================

The check times of each tiling are given in the following table.

.. list-table::
   :header-rows: 1

   * - Tiling
     - drc (s)
     - lvs (s)
     - pex (s)
   * - ``hbt_pair``
     - 8.4
     - 1.0
     - 0.9
   * - ``hbt_quad``
     - 8.6
     - 0.9
     - 1.0
   * - ``hbt_mirror``
     - 8.8
     - 1.0
     - 0.9
   * - ``mos_nmirror``
     - 8.6
     - 1.1
     - 0.9
   * - ``mos_pmirror``
     - 8.5
     - 0.8
     - 0.9
   * - ``mim_array``
     - 8.2
     - 0.9
     - 0.8
   * - ``rppd_pair``
     - 8.1
     - 0.9
     - 0.9

4 Whole runs
============

The whole runs are given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time (s)
   * - ``signoff run signoff/qosc.toml`` (ends SIGNOFF OPEN), three faults included (20 s of it)
     - 30.9
   * - ``.ci/run`` on a clean clone of 16377ea, empty HOME, ``taskset -c 0,1``
     - 83.0
   * - ``.ci/run`` on a clean clone of 1cfef88, empty HOME, ``taskset -c 0,1``, with the conveyor rows (spec group 132 s)
     - 201.7
   * - ``.ci/run`` on a clean clone of aa77582, empty HOME, ``taskset -c 0,1``, with the ``ccii_lz`` rows
     - 237.1
   * - ``.ci/run`` on a clean clone of faec907, empty HOME, ``taskset -c 0,1``, with the path cells, the path bench and 331 unit tests (``make test`` 566 s of it)
     - 566.3

No bench of the oscillator exists yet, so the transient budget of the plan
(about 130 runs of about 30 s each) is not measured. It is the open part of
finding R8 in ``doc/design_review.rst``.

5 Conveyor benches
==================

The conveyor benches ``ccii_op`` and ``ccii_ac`` run on the ``ccii``, the
``ccii_lz`` and the two path schematics (``lz`` and ``path``) at both band points
(1004 Ω and 502 Ω), each with its own search for Ic. The times below are
wall times of ``signoff sim signoff/qosc.toml BENCH --corner CORNER
--schematic --samples 0 --at rx_target=1004,502 --at lz=N`` under
``taskset -c 4`` on commit 2ab47ea, so each holds two runs and the start of
``signoff``, about 0.6 s. They are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Bench, cell
     - tt (s)
     - slow_hot (s)
     - fast_cold (s)
   * - ``ccii_op``, ``ccii``, two runs
     - 1.79
     - 2.43
     - 1.71
   * - ``ccii_op``, ``ccii_lz``, two runs
     - 1.66
     - 2.93
     - 1.64
   * - ``ccii_ac``, ``ccii``, two runs
     - 2.83
     - 5.26
     - 2.40
   * - ``ccii_ac``, ``ccii_lz``, two runs
     - 2.42
     - 5.33
     - 2.24

``ccii_ac`` took 4.73 s, 9.57 s and 3.92 s on 735cf1a, when it also held a
``ccii_lz`` instance for its Rz. That instance went when ``ccii_lz`` got
runs of its own.

The path cells ``ccii_p`` and ``ccii_p_lz`` (``path = 1``) took 2.70 s,
2.53 s and 1.88 s for ``ccii_op`` and 4.72 s, 5.60 s and 2.71 s for
``ccii_ac`` at tt, slow_hot and fast_cold, two runs each, under
``taskset -c 7`` on commit d15f066.

The path bench ``ccii_path`` holds three conveyors and runs 18 times in
the sign-off: the path cells at two band points and two crossings and the
plain cells at two band points, at three corners. ``signoff sim
signoff/qosc.toml ccii_path --schematic -j 1`` took 82.2 s under
``taskset -c 7`` on the same commit, 4.6 s a run.

The sign-off runs ``ccii_op`` and ``ccii_ac`` 344 times each: four cells,
three corners at two points, and 40 mismatch samples at tt at two points.
``signoff run signoff/qosc.toml --only spec`` took 437 s under ``taskset
-c 6,7`` on the same commit, against 147 s on commit 2ab47ea with two
cells (130 s on 735cf1a, with ``ccii`` alone).

The output-mirror unit study ``make path-units`` runs outside CI. It took
5 min 22 s with ``-j 3`` on the same commit: four cell pairs, each with 40
mismatch samples of both decks at tt and nominal runs at three corners,
and 40 samples of ``ccii``.

6 Extracted conveyor
====================

With its layout, ``ccii`` runs on its extracted netlist (Magic RC, about
700 wire resistors and 160 capacitors), and its rows run on the decks
``ccii_op.sp`` and ``ccii_ac.sp`` alone. The times of one run, with the
start of ``signoff``, are listed in the following table (``signoff sim
signoff/qosc.toml BENCH --corner tt --samples 0 --at rx_target=502 -j 1``
under ``taskset -c 5``, with and without ``--schematic``, on the benches
of commit 5499ee4 and the layout of 06bbc34).

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic (s)
     - Extracted (s)
   * - ``ccii_op``
     - 2.18
     - 4.10
   * - ``ccii_ac``
     - 2.17
     - 5.69

A converging extracted sample runs in about 1.1 s of ngspice, and a
sample that finds no operating point at the shorted dummy units in about
20 s, its search stopping early. ``signoff sim signoff/qosc.toml ccii_op
--corner tt --samples 40 -j 6`` (82 extracted runs, 10 of them without an
operating point) took 4 min 44 s on commit 3adbefe with the replicas of
the next commit. ``signoff run signoff/qosc.toml`` took 11 min 4 s under
``taskset -c 0-3`` on commit 3adbefe (41 min 27 s of CPU) and 17 min 2 s
on commit 4fc1a6b (64 min 51 s of CPU, with 20 stalled ``ccii_op``
samples against 11), against 16 min
15 s on eight cores on 5499ee4, whose ``ccii`` rows ran on the extracted
and the schematic cell both and whose mismatch samples stalled more often.

