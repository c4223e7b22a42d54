.. ===========================================================================
.. cpu_time.rst      Run times of the benches and of CI
.. ===========================================================================

Olomark run times
=================

1. Whole CI run
---------------

The figures below were measured on one run of ``bash .ci/run`` in a clean
clone of commit e977200, with the shared lock beside it and an empty HOME, on
the 8-core development machine with nothing else running, on 2026-12-21. The
run took 53.7 minutes from start to verdict and 273 CPU minutes (user and
system time of the whole run and every process it started, from
``/usr/bin/time``). Its verdict was SIGNOFF OPEN, with every failing item on the
pending list.

The whole CI does not meet its budget of 200 CPU minutes, and the loop bench
does not meet the 30 minutes of a run. Both are listed in
``signoff/pending`` (keys ci_cpu, loop_cpu and monitor_stream_time). On a
2-core machine the same run would take about 140 minutes.

2. Benches
----------

The table gives the time of each bench run in that CI run, in seconds, from
the first to the last file of its run folder. ngspice runs on one thread and
signoff starts up to eight runs side by side, so each run's wall time is
close to its CPU time. The loop bench prints its own CPU time (1585, 1540 and
1717 s at tt, ss and ff), and so does the model bench (302, 293 and 358 s).

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 26 14

   * - Bench
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Five mismatch samples at tt
     - All, minutes
   * - tuning
     - 244
     - 201
     - 211
     -
     - 10.9
   * - divider
     - 219
     - 179
     - 364
     -
     - 12.7
   * - pfd
     - 321
     - 255
     - 299
     -
     - 14.6
   * - pump
     - 22
     - 14
     - 36
     -
     - 1.2
   * - timemon
     - 138
     - 171
     - 195
     - 223, 244, 243, 254, 246
     - 28.6
   * - timemon_stream
     - 900
     - 873
     - 922
     -
     - 44.9
   * - detector
     - 282
     - 336
     - 386
     - 210, 215, 308, 314, 301
     - 39.2
   * - model
     - 307
     - 299
     - 364
     -
     - 16.2
   * - loop
     - 1604
     - 1558
     - 1736
     -
     - 81.6
   * - logic
     - 57
     -
     -
     -
     - 1.0

The bench runs add up to 251 minutes. The three faults took 676 s of wall time
(model_filter_c2 reruns the model bench at every corner) and about 18 CPU
minutes, the difference of the whole run and the rest, and the build and the
unit tests about 3 minutes.

3. Against the plan
-------------------

The plan's ceilings and the measured split are compared below, in CPU
minutes.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Runs
     - Ceiling
     - Measured
   * - tuning, divider, pfd, pump (three corners)
     - 25
     - 39.4
   * - timemon, timemon_stream and detector (three corners, five samples each)
     - 65
     - 112.7
   * - model (three corners)
     - 25
     - 16.2
   * - loop, both runs (three corners)
     - 45
     - 81.6
   * - faults
     - 15
     - about 18
   * - logic (once)
     - 10
     - 1.0

The loop bench's transistor run sets its step by the ring, at 50 steps a ring
cycle, over the whole chip's 7131 equations, and its settling run's points
are set by the detector's own window ramps (failure note on the settling
time). The stream bench's 256 cycles are set by the points at each reference
edge (failure note on the stream run time). The pfd bench grew with the
settling run of its window servo.
