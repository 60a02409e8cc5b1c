==========================================
Rules for the benches and conveyor to come
==========================================

1 Design
========

The benches of the oscillator and the conveyor are not built yet. The rules
below are fixed now, because each closes a way in which a failing design
could print a passing figure. Each rule stands in ``signoff/pending`` under
the key given with it until the part is built and its test passes.

2 Bench iq
==========

The I output is node 5 (OUTI) and the Q output is node 1 (OUTQ). The lag of
OUTQ behind OUTI is measured, and the figures below are printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``phase_error_deg``
     - the magnitude of (lag − 90°)
   * - ``phase_error_signed_deg``
     - lag − 90°, for the designers; no row reads it
   * - ``amplitude_mismatch_db``
     - the magnitude of 20·log10(A_I / A_Q)
   * - ``amplitude_ratio_db``
     - 20·log10(A_I / A_Q), for the designers; no row reads it

The post-processing is tested with a lag of 86.99° and of 93.01° (both just
past 3°) and with ratios of +1.01 dB and −1.01 dB, each of which must fail
its row. Pending key: ``felqo:case:iq_magnitude``.

3 Bench tune
============

A run whose last ten cycles do not hold their amplitude within ±10% has no
sustained oscillation. Such a run prints ``f_low_mhz`` = 1e6 at minimum ITUNE
and ``f_high_mhz`` = 0 at maximum ITUNE, so that both rows fail. The
post-processing is tested with a decaying waveform at each end. Pending key:
``felqo:case:tune_dead_low``.

4 Bench startup
===============

The bench length is fixed at 100 ns of simulated time. ``t_start_ns`` runs
from VDD at 90% to the envelope first reaching 90% of the target and staying
within ±10% of it, and is 100 for a run that never gets there. ``started``
is 1 only when ``t_start_ns`` is at most 50. The post-processing is tested
with a start at 51 ns (``started`` = 0) and with a dead run
(``t_start_ns`` = 100, ``started`` = 0). Pending key:
``felqo:case:startup_late``.

5 Bench op and conveyor ccii
============================

Q3 of the conveyor is drawn with four units, so that Q3 (Ic/2) and Q4 (Ic/4
in two units) run at the same current density and the loop offset Vx − Vy
vanishes. Its collector diode has four units too. The study deck
``benches/study/ccii_offset.sp`` shows the effect with ideal bias at 27 °C:
−19.6 mV with two units and −0.19 mV with four (``make study``).

The ``op`` bench prints ``outi_dc_mv`` and ``outq_dc_mv``, the magnitude of
each output's DC level less VCM_Y with the oscillator settled, and a project
row holds each at 10 mV at most, which is 40% of the 25 mV peak. The
envelope detector of the amplitude loop is coupled to nodes 1 and 5 through
capacitors, so that a DC offset cannot hold growth off. Pending key:
``felqo:case:outi_dc_level``.
