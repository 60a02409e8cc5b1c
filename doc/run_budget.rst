==========
Run budget
==========

1 Design
========

CI must end within 60 minutes on two cores. The plan holds the layout build
to 5 minutes, the unit tests and own checks to 5 minutes and the whole
``signoff run`` to 40 minutes. The figures below are wall times from
``make budget`` (``lib/budget.sh``), run on commit 543d361 on 2026-12-24
under ``taskset -c 0,1``, so that it had the two cores of a CI machine.
The same script gave drc times of 7.5 to 7.9 s on commit 720254f on an
earlier machine of the same kind, so the check times below vary about
twofold between machines.

``make budget`` cleans ``build/``, times ``make all`` on one job, the own
checks, the studies and the unit tests, then times ``signoff run --only
CHECK`` for each tiling alone, from a one-cell copy of the configuration
under ``build/budget/``. Each check time therefore holds the start of
``signoff`` itself, about half a second. The whole run is ``signoff run
signoff/qosc.toml`` with every check, the ``mirror`` bench at three corners
and the two faults among them.

2 Build, own checks and tests
=============================

The times of the build, the own checks, the studies and the unit tests are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time (s)
   * - ``make all``: npn13G2 core by PCell, three layouts by Magic, three LVS netlists
     - 9.1
   * - ``make checks``: centroid, guard ring and LU.b on three tilings
     - 4.0
   * - ``make study``: ``npn_beta``, ``ccii_offset``, and ``quad_gradient`` with its line layout
     - 1.5
   * - ``tclsh tests/run.tcl``: 130 unit tests
     - 40.5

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
     - 14.7
     - 1.8
     - 1.7
   * - ``hbt_quad``
     - 15.6
     - 2.0
     - 2.1
   * - ``hbt_mirror``
     - 17.7
     - 1.6
     - 2.1

4 Whole runs
============

The whole runs are given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time (s)
   * - ``signoff run signoff/qosc.toml`` (ends SIGNOFF OPEN), faults included
     - 19.7
   * - ``.ci/run`` on a clean clone of 21bb90b, empty HOME, ``taskset -c 0,1``
     - 72.7

No bench of the oscillator exists yet, so the transient budget of the plan
(about 130 runs of about 30 s each) is not measured. It is the open part of
finding R8 in ``doc/design_review.rst``.
