==========
Run budget
==========

1 Design
========

CI must end within 60 minutes on two cores. The plan holds the layout build
to 5 minutes, the unit tests and own checks to 5 minutes and the whole
``signoff run`` to 40 minutes. The figures below are wall times from
``make budget`` (``lib/budget.sh``), run on commit 720254f on 2026-12-24
under ``taskset -c 0,1``, so that it had the two cores of a CI machine.

``make budget`` cleans ``build/``, times ``make all`` on one job, then times
``signoff run --only CHECK`` for each tiling alone, from a one-cell copy of
the configuration under ``build/budget/``. Each check time therefore holds
the start of ``signoff`` itself, about half a second. The whole run is
``signoff run signoff/qosc.toml`` with every check, the ``mirror`` bench at
three corners among them.

2 Build
=======

The build times are given in the following table.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time (s)
   * - ``make all``: npn13G2 core by PCell, three layouts by Magic, three LVS netlists
     - 3.0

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
     - 7.6
     - 0.8
     - 0.8
   * - ``hbt_quad``
     - 7.9
     - 0.9
     - 0.9
   * - ``hbt_mirror``
     - 7.5
     - 0.9
     - 0.9

4 Whole runs
============

The whole runs are given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time (s)
   * - ``signoff run signoff/qosc.toml`` (ends SIGNOFF OPEN)
     - 8.7
   * - ``.ci/run`` on a clean ``build/``, empty HOME, two cores
     - 18.1

No bench of the oscillator exists yet, so the transient budget of the plan
(about 130 runs of about 30 s each) is not measured. It is the open part of
finding R8 in ``doc/design_review.rst``.
