.. ===========================================================================
.. cpu_time.rst      Run times of the benches and of CI
.. ===========================================================================

Olomark run times
=================

1. Whole CI run
---------------

The figures below were measured on one run of ``bash .ci/run`` in a clean
clone of commit a607201, with the shared lock beside it and an empty HOME, on
the 8-core development machine, on 2026-12-22. No other simulation ran on the
machine. The run took 18.4 minutes from start to verdict and 89.0 CPU minutes
(user 5216 s and system 121 s of the whole run and every process it started,
from ``/usr/bin/time``). Its verdict was SIGNOFF OPEN: 43 of 50 spec items
passed, every failing item is in ``signoff/pending`` (the five flow rows,
monitor_stream and spe_window), and the three faults were caught. An earlier
run on a clean clone of commit b649da9, which lacks the last cuts of the
detector and monitor benches, took 18.7 minutes and 90.9 CPU minutes with
the same verdict and the same figures in every row.

The last whole run, on a clean clone of commit 72bea09 under the same
conditions (which differs from a607201 in documents and one pending row),
took 18.8 minutes and 90.3 CPU minutes (user 5300 s, system 121 s), with the
same verdict and the same figure in every row. Its bench runs added up to
80.6 minutes and its faults to 5.7, and its longest run was again the loop
bench at ff_n40C_1v89 (504 s). The two runs of a607201 and 72bea09 differ by
1.3 CPU minutes on identical work, which is the machine's spread between
runs. The tables below come from the run of a607201.

The same machine ran commit 0306b29, the state before the pump, detector,
monitor and crossing work of this round, in 17.9 minutes and 77.3 CPU
minutes on the same day, with the lock left out (clean clone, empty HOME,
nothing beside it). The earlier measurement of that commit, on the machine
of 2026-12-21, was 228.1 CPU minutes, so this machine runs the same work in
about a third of the CPU time, and CPU figures of the two days cannot be set
side by side. On this machine the round added 11.7 to 13.0 CPU minutes (15
to 17 %), where no growth is allowed, and that is listed in
``signoff/pending`` (key ci_cpu).

The whole CI meets its budget of 200 CPU minutes on this machine, and every
run is within 30 minutes: the longest, the loop bench at ff_n40C_1v89, took
8.3. On a 2-core machine of the same speed the same work would take about 45
minutes.

2. Benches
----------

The table gives the time of each bench run in both CI runs on this machine,
in seconds, from the first to the last file of its run folder. ngspice runs
on one thread and signoff starts up to eight runs side by side, so each
run's wall time is close to its CPU time. In the run of commit a607201 the
loop bench printed its own CPU time as 407, 403 and 494 s at tt, ss and ff
(fit 48, 45 and 86 s, settling run 110, 133 and 134 s, transistor run 247,
223 and 274 s), and the detector bench 221, 228 and 280 s, with 74 to 83 s
for the samples.

======================  =====================  =====================  =========================  ===========
Bench                   tt, ss, ff             tt, ss, ff             Samples 1 to 5 at tt       All, minutes
                        (0306b29)              (a607201)              (a607201)                  (0306b29, a607201)
======================  =====================  =====================  =========================  ===========
tuning                  62, 44, 49             47, 35, 39                                        2.6, 2.0
divider                 40, 36, 64             47, 41, 69                                        2.3, 2.6
pfd                     49, 48, 66             47, 43, 59                                        2.7, 2.5
pump                    12, 8, 15              14, 13, 23                                        0.6, 0.8
timemon                 43, 42, 44             54, 51, 55             55, 54, 55, 54, 55         5.8, 7.2
timemon_stream          262, 261, 293          328, 320, 365                                     13.6, 16.9
detector                89, 82, 114            221, 229, 281          74, 83, 81, 79, 83         10.9, 18.8
model                   115, 109, 149          113, 111, 159                                     6.2, 6.4
loop                    430, 419, 505          408, 404, 495                                     22.6, 21.8
logic                   21                     22                                                0.3, 0.4
======================  =====================  =====================  =========================  ===========

The bench runs add up to 67.6 minutes on commit 0306b29 and 79.4 minutes on
commit a607201. The timemon samples of commit 0306b29 took 43 to 45 s and
its detector samples 62 to 84 s. The faults ran after the benches, two runs
at a time: model_filter_c2 reran the model bench at the three corners (288
and 276 s), pump_source_leg the pump bench (23 and 36 s) and
logic_trim_flags the logic bench (20 s in both), 5.5 minutes in each run.
The build and the unit tests took about 2 minutes.

3. Where the round added time
-----------------------------

The added 11.8 minutes of bench time sit in three places.

* The detector bench (+7.9 minutes) now trims pump codes 3 and 15 as well as
  9 at the lock voltage and reads each code at 0.45 V, vmid and vdd - 0.45 V
  inside its paused pump session, and solves the ring with its floor
  settled. A fifth round on its run time kept two changes that leave every
  figure as it was and take about 8 CPU s from a corner (failure note
  "Detector testbench took more than its CPU share"). The monitor that the
  pump deck carries as the load on ref and fb takes about 40 % of each pump
  time point; it was not replaced, because a stand-in moves the charges and
  the order of a sample's mismatch draws.
* The monitor benches (+4.7 minutes) drive fb with the divider's pulse and
  load ref and fb with the detector's input gates, as the loop does. The two
  falling edges of N = 24's pulse hold 46 of the 64 points that a stream cycle
  gained. A fourth round kept staircases that look first where every corner
  has found its step, about 26 CPU s a CI run (failure note "Monitor benches
  take more than their share of the CI time").
* The pump bench (+0.2 minutes) reads the window's match, the memory after a
  long pulse and the trim sum inside its existing run.

The loop bench (-0.8 minutes) and the tuning, divider and pfd benches
(-0.5 minutes) moved within the machine's spread, and the model and logic
benches by +0.2 and +0.1 minutes. The plan's ceilings (25 CPU minutes for the
block benches, 65 for the monitor and detector benches, 25 for the model,
45 for the loop, 15 for the faults and 10 for the logic) are met on this
machine, with 7.9, 42.9, 6.4, 21.8, 5.5 and 0.4 minutes.

4. Where the time goes
----------------------

Each run's cost is set by circuit activity that its figure needs, as listed
below (CI run of commit a607201).

* The loop bench's transistor run (223 to 274 CPU s) takes one point for each
  of 50 ring steps a cycle over the whole chip, at about 4.2 Newton
  iterations a point. Fewer steps moved the ring's frequency and the
  corrections (failure note "Settling run far over its CPU time").
* The settling run (110 to 134 CPU s) lasts five filter-zero time constants,
  and about 150 points a reference cycle follow the detector's flops, pump
  pulse and window ramps.
* The stream bench's 256 cycles take about 409 points a 40 ns cycle, most of
  them in the monitor's switching after each reference edge and the falling
  edges of fb, and every looser step control moved the charge packets beyond
  what the bit comparison needs.
* The detector's packet run (about 51 s a run) and pump session (156 to
  212 s a corner), and the model bench's charge fixture, hold their figures
  only at their present tolerances.
