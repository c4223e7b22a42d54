.. ===========================================================================
.. cpu_time.rst      Run times of the benches and of CI
.. ===========================================================================

Olomark run times
=================

1. Whole CI run
---------------

The figures below were measured on one run of ``bash .ci/run`` in a clean
clone of commit db590ec, with the shared lock beside it and an empty HOME, on
the 8-core development machine, on 2026-12-21. The run took 60.0 minutes from
start to verdict and 249.7 CPU minutes (user 14795 s and system 190 s of the
whole run and every process it started, from ``/usr/bin/time``). One whole
transistor loop of ``make loop-whole`` ran beside it for its first 15 minutes,
and five detector runs for its last 8 minutes, so both figures are somewhat
high. Its verdict was SIGNOFF FAIL, because the fifth mismatch sample of the
detector bench, then at pump code 9, stopped at the bench's settling check.
The detector bench is back at code 7, which the CI run of commit e977200
timed at 39.2 CPU minutes, about the same as at code 9 below.

The whole CI does not meet its budget of 200 CPU minutes, and the loop bench
at ff does not meet the 30 minutes of a run. Both are listed in
``signoff/pending`` (keys ci_cpu, loop_cpu, model_cpu and
monitor_stream_time). On a 2-core machine the same run would take about 125
minutes.

2. Benches
----------

The table gives the time of each bench run in that CI run, in seconds, from
the first to the last file of its run folder. ngspice runs on one thread and
signoff starts up to eight runs side by side, so each run's wall time is
close to its CPU time. The loop bench prints its own CPU time (1468, 1412 and
1867 s at tt, ss and ff).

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
     - 184
     - 134
     - 140
     -
     - 7.6
   * - divider
     - 89
     - 78
     - 149
     -
     - 5.3
   * - pfd
     - 165
     - 134
     - 223
     -
     - 8.7
   * - pump
     - 26
     - 17
     - 44
     -
     - 1.5
   * - timemon
     - 157
     - 153
     - 169
     - 162, 121, 128, 136, 129
     - 19.3
   * - timemon_stream
     - 808
     - 767
     - 872
     -
     - 40.8
   * - detector (pump code 9)
     - 387
     - 351
     - 436
     - 260, 261, 317, 312, 247
     - 42.9
   * - model
     - 415
     - 394
     - 566
     -
     - 22.9
   * - loop
     - 1476
     - 1421
     - 1876
     -
     - 79.6
   * - logic
     - 40
     -
     -
     -
     - 0.7

The bench runs add up to 229 minutes. The three faults took 920 s of wall
time (model_filter_c2 823 s, which reruns the model bench at every corner,
pump_source_leg 52 s and logic_trim_flags 45 s), about 24 CPU minutes, and
the build and the unit tests about 3 minutes.

3. Against the plan
-------------------

The plan's ceilings and the measured split are compared below, in CPU
minutes, with the CI run of commit e977200 for comparison.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Runs
     - Ceiling
     - Commit e977200
     - Commit db590ec
   * - tuning, divider, pfd, pump (three corners)
     - 25
     - 39.4
     - 23.1
   * - timemon, timemon_stream and detector (three corners, five samples each)
     - 65
     - 112.7
     - 102.9
   * - model (three corners)
     - 25
     - 16.2
     - 22.9
   * - loop, both runs (three corners)
     - 45
     - 81.6
     - 79.6
   * - faults
     - 15
     - about 18
     - about 24
   * - logic (once)
     - 10
     - 1.0
     - 0.7

The block benches now meet their ceiling: the tuning sweep counts from the
first ring edge at 30 steps a period, the divider steps its ratio through one
run, and the pfd servo settles at trtol 3 (failure note on the block benches'
run time). The monitor benches reuse the prebuilt reading harness and parse
the detector's pump deck once, which saved about 8 minutes, while the stream
bench's 256 cycles stay set by the points at each reference edge (failure note
on the stream run time). The model bench and its fault grew with the pump's
18-cycle charge fixture, which the loop bench's fit also runs, and the loop
bench's settling run now takes about a fifth fewer iterations (failure note on
the settling time) while its transistor run is set by 50 ring steps a cycle
over the whole chip.
