.. ===========================================================================
.. cpu_time.rst      Run times of the benches and of CI
.. ===========================================================================

Olomark run times
=================

1. Whole CI run
---------------

The figures below were measured on one run of ``bash .ci/run`` in a clean
clone of commit b2291f2, with the shared lock beside it and an empty HOME, on
the 8-core development machine, on 2026-12-21. No other simulation ran on the
machine. The run took 52.3 minutes from start to verdict and 233.5 CPU
minutes (user 13821 s and system 187 s of the whole run and every process it
started, from ``/usr/bin/time``). Its verdict was SIGNOFF OPEN: 38 of 44 spec
items passed, every failing item is in ``signoff/pending`` (the five flow
rows and monitor_stream), and the three faults were caught. A second run
on a clean clone of commit 0306b29, which adds a test refactor and documents,
took 50.0 minutes and 228.1 CPU minutes under the same conditions, with the
same verdict and every figure the same.

The whole CI does not meet its budget of 200 CPU minutes, and is listed in
``signoff/pending`` (keys ci_cpu, loop_cpu, model_cpu and
monitor_stream_time). Every run is within 30 minutes: the longest, the loop
bench at ff_n40C_1v89, took 26.4. On a 2-core machine the same work would
take about 117 minutes at the same CPU time a run, close to the 120 minutes
at which CI is cut.

2. Benches
----------

The table gives the time of each bench run in that CI run, in seconds, from
the first to the last file of its run folder. ngspice runs on one thread and
signoff starts up to eight runs side by side, so each run's wall time is
close to its CPU time. The loop bench prints its own CPU time (1319, 1261 and
1579 s at tt, ss and ff), and the detector bench its own (344, 325 and 411 s,
samples 243 to 317 s).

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
     - 180
     - 123
     - 146
     -
     - 7.5
   * - divider
     - 104
     - 94
     - 150
     -
     - 5.8
   * - pfd
     - 131
     - 125
     - 172
     -
     - 7.1
   * - pump
     - 27
     - 14
     - 29
     -
     - 1.2
   * - timemon
     - 161
     - 155
     - 166
     - 153, 146, 148, 144, 141
     - 20.2
   * - timemon_stream
     - 700
     - 706
     - 762
     -
     - 36.1
   * - detector
     - 354
     - 332
     - 429
     - 262, 253, 295, 325, 323
     - 42.9
   * - model
     - 393
     - 371
     - 551
     -
     - 21.9
   * - loop
     - 1325
     - 1265
     - 1584
     -
     - 69.6
   * - logic
     - 51
     -
     -
     -
     - 0.8

The bench runs add up to 213.2 minutes. The faults ran after them, two runs
at a time: model_filter_c2 reran the model bench at the three corners (315,
289 and 362 s), pump_source_leg the pump bench (32, 20 and 34 s) and
logic_trim_flags the logic bench (49 s), 18.4 CPU minutes in all. The build
and the unit tests took about 2 minutes.

3. Against the plan
-------------------

The plan's ceilings and the measured split are compared below, in CPU
minutes, with the two CI runs before it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Runs
     - Ceiling
     - Commit e977200
     - Commit db590ec
     - Commit b2291f2
   * - tuning, divider, pfd, pump (three corners)
     - 25
     - 39.4
     - 23.1
     - 21.6
   * - timemon, timemon_stream and detector (three corners, five samples each)
     - 65
     - 112.7
     - 102.9
     - 99.2
   * - model (three corners)
     - 25
     - 16.2
     - 22.9
     - 21.9
   * - loop, both runs (three corners)
     - 45
     - 81.6
     - 79.6
     - 69.6
   * - faults
     - 15
     - about 18
     - about 24
     - 18.4
   * - logic (once)
     - 10
     - 1.0
     - 0.7
     - 0.8
   * - whole CI, from ``/usr/bin/time``
     - 200
     - 273
     - 249.7
     - 233.5

The run of commit db590ec had one whole-loop run beside it for its first
15 minutes, and the run of commit b2291f2 had nothing beside it, so part of
the difference between them is the machine's load. The block benches and the
model bench meet their ceilings, and the monitor group, the loop and the
faults do not.

4. Where the time goes
----------------------

Three rounds of run-time work are recorded in the failure notes on the
settling time, the model bench's run time, the stream's run time, the monitor
benches' CPU share and the detector's run time. Each run's cost is set by
circuit activity that its figure needs, as listed below.

* The loop bench's transistor run (730 to 870 CPU s) takes one point for each
  of 50 ring steps a cycle over the whole chip of 7131 equations, at about
  4.2 Newton iterations a point. Fewer steps moved the ring's frequency and
  the corrections, and the prelude, which ran 26.6 ns again from time zero,
  now goes on into the run.
* The settling run (360 to 480 CPU s) lasts five filter-zero time constants,
  and about 150 points a reference cycle follow the detector's flops, pump
  pulse and window ramps.
* The stream bench's 256 cycles take about 345 points a 40 ns cycle, most of
  them in the monitor's switching after each reference edge, and every looser
  step control moved the charge packets beyond what the bit comparison needs.
* The detector's packet run (about 130 s a run) and pump balance, and the
  model bench's 18-cycle charge fixture (218 s at ff, about 10 Newton
  iterations a point in the pfd cell's window circuit), hold their figures
  only at their present tolerances.
