.. ===========================================================================
.. mon-cpu-share.rst      Monitor benches over their CPU share
.. ===========================================================================

Monitor benches take more than their share of the CI time
=========================================================

In the CI run of commit db590ec the timemon bench took 19.3 CPU minutes
over three corners and five mismatch samples, and the timemon_stream bench
40.8 minutes over three corners. With the detector bench (43 minutes) the
group took 102.9 CPU minutes against its ceiling of 65, so these two benches
would have to lose about a third of their time.

Where the time goes
-------------------

A 40 ns monitor cycle of the stream (reltol 1e-4, 400 ps) holds about 345
accepted time points. About 210 of them fall in the 1.2 ns after each of the
four reference edges, where the edge logic and the latches switch, and about
75 lie in the quiet parts outside the charge window, where only the largest
step sets them. The reading bench's packet run (reltol 3e-5, 200 ps) holds
about 610 points a cycle, of which about 170 lie in those quiet parts. The
transient iteration limit itl4 at 2, 5 and 30 left every count of the
packet run and the staircase unchanged, so it does not act on these runs.

Each trial below was run at tt_027C_1v80 on the schematic, alone in ngspice
with ``rusage all``, on the decks that the benches write, and with the
start-up file that signoff writes, except the pacer trials on the stream,
which were run without it as the earlier stream trials were. The packet run is
the reading bench's 26-cycle run. The 48-cycle stream (swap at cycle 24) is
the deck of the earlier stream trials (failure note "Monitor stream of 256
cycles does not fit a 30-minute run"), and its scatter is the rms and the
largest residual of the charge packets about a fit in the start state and
the previous bit, as there. Iterations are the transient Newton iterations,
which set the CPU time because loading the devices takes about 70 % of it.
CPU pairs were run side by side under the same load.

Step bound inside the charge window
-----------------------------------

ngspice holds one largest step for a whole run. Its source copies that step
from the tran command when the analysis is set up, so a run that is stopped
and resumed keeps it, and a run split into separate transients would start
each part from node voltages alone, without the history of its device
charges. Neither was tried. A bench-only pacer was placed after the monitor
to bound the step in the charge window alone: two 1 pF capacitors, each
driven by a B source at 1 V plus one of a sine and cosine pair (1 or 2
Grad/s) whose amplitude follows a sine-squared window of 10 ns from 0.5 ns
before each cycle opening. Their charge truncation error sets a step of
about 400 ps (amplitude 1.0 to 1.8 V at reltol 1e-4) or about 200 ps (0.5 V
at reltol 3e-5) inside the window, and B sources set no breakpoints. Outside
the window the largest step was raised. The results are listed below.

=================================  ========  ========  ==========  =============  =======
Run and setting                    Accepted  Rejected  Iterations  Scatter (uV)   CPU (s)
=================================  ========  ========  ==========  =============  =======
stream, 400 ps (bench)             17146     4008      87256       9.5 rms, 41    147
stream, pacer 1.8 V, 4 ns          15796     4640      85834       16.4 rms, 54   146
stream, pacer 1.0 V, 1 ns          16016     4706      86839       14.4 rms, 29   144
stream, pacer 1.0 V, 4 ns          15602     4679      85763       14.2 rms, 30   132
packets, 200 ps (bench)            16766     4652      80010                      167
packets, pacer 0.5 V, 2 ns         14277     5139      74849                      154
=================================  ========  ========  ==========  =============  =======

The CPU times come in side by side pairs: each bench setting with the pacer
row below it, and the two 1.0 V stream runs with each other. The pacer
removed 22 to 30 accepted points a cycle from the stream and 88 from the
packet run, but those quiet points cost few iterations, and the rejected
points rose by 10 to 17 %. The stream saved up to 1.7 % of its iterations
while its charge packets spread by half as much again or more. In the packet
run the iterations fell by 6.5 %, and the readings on its packets (with the
bench's own threshold) gave an error_ps of 2.50 ps against 3.50,
a packet residual of 10.8 against 9.1 uV and a zero offset of -0.77 against
-1.35 ps. The pacer was not kept, because it buys about 1 CPU minute over
the eight reading runs and loosens the packet fit.

Newton tolerance and trapezoidal damping
----------------------------------------

reltol sets both the Newton tolerance and the truncation-error tolerance.
Raising reltol while trtol falls by the same factor keeps the step control
and loosens only the Newton test. The damping factor xmu of the
trapezoidal rule was tried for the rejected points. The results are listed
below.

=====================================  ========  ========  ==========  ========================
Run and setting                        Accepted  Rejected  Iterations  Figures
=====================================  ========  ========  ==========  ========================
packets, reltol 3e-5 (bench)           16766     4652      80010       error_ps 3.50, residual
                                                                       9.1 uV
packets, reltol 1e-4 and trtol 2.1     16775     4628      78204       error_ps 2.50, residual
                                                                       11.5 uV
packets, xmu 0.3                       16434     4406      79230
packets, xmu 0.45                      16651     4550      79372
stream, reltol 1e-4 (bench)            17114     3971      87045       scatter 8.8 rms, 41 max
stream, reltol 3e-4 and trtol 2.33     17119     3972      85188       scatter 9.1 rms, 20 max
=====================================  ========  ========  ==========  ========================

The looser Newton test saved 2.3 and 2.1 % of the iterations. Side by side
pairs against the bench setting took 115.0 against 108.5 s for the packet
run, and 88.0 against 96.6 s and 131.6 against 135.3 s for the stream, so
the spread of a pair on this machine is larger than the saving. Damping
saved 1 % of the iterations. Neither was kept.

Threshold and packet grids
--------------------------

The grids were judged offline on the recorded runs of both benches at the
three corners and of the reading bench's five mismatch samples (the runs of
the earlier figures of "Time-monitor reading", section 6, schematic).
Moving the reading bench's coarse threshold by 2.5 mV in either direction
moved error_ps by up to 0.5 ps (ss_125C_1v71 from 1.25 to 1.75 ps), and by
5 mV up to 1.0 ps, so the 5 mV staircase is what the readings need. Moving
the stream bench's fine threshold by 125 uV moved the stream mismatches by
up to 2 (tt 4 to 2, ss 18 to 16, ff 2 to 0) and by 250 uV up to 4, with the
running-count gaps unchanged, so a 500 uV staircase would move that figure
by as much as its own scatter.

Fits that leave out packet cycles moved the readings as listed below.

=======================================  ============  ============  ============  ======================
Cycles left out of each swap half        tt_027C_1v80  ss_125C_1v71  ff_n40C_1v89  samples 1 to 5
=======================================  ============  ============  ============  ======================
none (bench)                             3.50          1.25          1.25          2.50 3.75 1.50 1.75 1.75
0 ps at 0 mV                             4.25          1.50          0.75          3.50 3.00 1.25 2.50 2.25
0 ps at +-40 mV                          4.25          1.50          2.25          2.25 3.75 2.00 2.00 1.50
one zero cycle                           no fit        no fit        no fit        no fit
=======================================  ============  ============  ============  ======================

With one zero cycle fewer, the swapped half keeps only two zero packets,
because its first cycle carries the kick. Every cycle of the plan moves the
error by up to 1 ps, so the packet grid stays as it is.

Mismatch samples
----------------

A mismatch sample feeds only monitor_error_mismatch, whose figure error_ps
needs the coarse threshold, the whole packet run and the 20 readings. The
grid results above show that no part of the threshold or packet run can go
without moving that figure. Apart from the setup of its two decks (about
3 s each), a sample repeats no work that stays the same from sample to
sample, and the Verilator harness is already prebuilt. A sample therefore
keeps the whole run.

Kept
----

The reading bench's coarse staircase now runs at reltol 1e-4 (COARSE_OPTIONS
in benches/timemon.py), as the stream bench's staircases already do. It gave
2027 accepted and 299 rejected points and 8520 iterations against 2897, 693
and 12 982, and took 11.7 against 15.4 CPU s in a side by side pair. In the
recorded runs the staircase at reltol 1e-4 found the same step as at 3e-5 at
the three corners, and vmid's mean moved by 0.4 to 14 uV. The readings on
the recorded packets with that threshold were unchanged (3.50, 1.25 and
1.25 ps). Run through signoff at the three corners and the five samples,
the bench gave the same figures as before, except threshold_mv, which moved
by up to 0.014 mV ("Time-monitor reading", section 6). This saves about 4
CPU s a run, or 2 to 4 % of the bench.

The cost of both benches sits in the switching after each reference edge,
which the step control cannot cheapen without moving the packets. This is
not mended. The two benches stay far above their share of the group's
ceiling, and monitor_stream_time stays in signoff/pending.

Divider pulse and detector load
-------------------------------

The divider's feedback pulse, the ramp hold and the detector's input gates
(commits 880c8b0, 9dd5348 and 2bfe507) raised both benches again. In whole
CI runs on clean clones the timemon bench took 54, 51 and 54 s at tt, ss and
ff on commit b649da9 against 43, 42 and 44 s on commit 0306b29, and the
timemon_stream bench 335, 322 and 372 s against 262, 261 and 293 s. Over
the eight reading runs and three stream runs of a CI run that is 4.8 CPU
minutes.

Where the added time sits
~~~~~~~~~~~~~~~~~~~~~~~~~

The accepted time points of the two CI streams at tt_027C_1v80 (schematic)
were counted by their place in the 40 ns cycle. The counts per cycle are
listed below.

=============================  ==================  ==================
Part of the cycle              Commit 0306b29      Commit b649da9
=============================  ==================  ==================
0 to 2 ns, ref and fb rise     56.4                68.9
3 to 4 ns, fb falls            2.2                 27.9
5 to 6 ns, delay crossing      22.7                24.8
10 to 12 ns, ref falls         59.0                55.6
20 to 22 ns, ref and fb rise   54.0                63.8
23 to 24 ns, fb falls          7.6                 27.9
30 to 32 ns, ref falls         53.5                49.5
rest of the cycle              89.6                91.0
whole cycle                    345.0               409.3
=============================  ==================  ==================

The quiet parts run at the largest step (2 to 3 points a ns) in both
versions, so neither the ramp hold nor the load sets short steps where no
edge is. Of the 64 added points, 46 sit at the two falling edges of fb,
which the 10 ns pulse placed on the falling reference edge and N = 24's
pulse places 3.3 ns after each rise. The rest follow the slower rising
edges of ref and fb. A 15-cycle stream probe at tt_027C_1v80 (schematic,
the stream deck of commit b649da9, run alone in ngspice) gave the shares
listed below.

==================================  ==========  ========  =============
Probe                               Iterations  Accepted  Transient (s)
==================================  ==========  ========  =============
bench deck                          33 144      6 462     15.5
fb high for 9.9 ns                  30 379      5 920     14.4
no detector load                    30 914      6 053     13.6
both                                28 792      5 608     12.7
==================================  ==========  ========  =============

The divider's pulse costs about 7 % of the stream and the load about 12 %.
Both are the waveforms and loads of the loop, so neither was changed.

Work done more than once
~~~~~~~~~~~~~~~~~~~~~~~~

Each deck solves its own operating point, but that takes about 100 Newton
iterations and 0.02 s. What each deck repeats is the subcircuit and
parameter expansion of the kit's devices, 1.6 to 1.9 s of the 2.1 s that a
deck takes before its transient starts. It grows faster than the device
count (0.35, 0.74, 1.83 and 4.54 s for 100, 200, 400 and 800 nfet_01v8), so
it can't be cut by splitting decks. The preset ramp before the first cycle
takes 343 to 589 points, 1 to 3 % of a packet run. The pulse shift is
already read from the long-pulse cycles of the reading bench's own packet
run, and the stream bench keeps its own packets for the reason given in
"Monitor stream of 256 cycles does not fit a 30-minute run".

Attempts
~~~~~~~~

Every run below was made through signoff on the schematic with one ngspice
thread, on commit b0a8042 before a change and on commit 0ce2ee0 after it,
one at a time beside other runs at a load average of three to eight.
Identical packet runs took 49.2 and 50.4 s of transient time at tt and 49.9
and 53.0 s at ff in two such runs, so the load moves a run's CPU time by up
to 6 %, more than any saving below. The savings are therefore given from the
decks that a change removes or shortens, each timed alone in ngspice.

#. OpenBLAS held to one thread before numpy loads (kept). Loading the bench
   took 0.20 in place of 0.83 CPU s. The figures can't change.
#. The reading bench's coarse staircase first runs the four levels -5, 0, 5
   and 10 mV (NEAR_MV), and the whole +-30 mV staircase only when the bits
   never change (kept). Every corner and sample has found its step within
   those levels. The staircase took 1 515 in place of 4 621 iterations and
   0.73 in place of 2.04 s of transient time at tt, and the deck 3.0 in
   place of 4.0 CPU s alone. vmid's mean over the shorter run moved
   threshold_mv by up to 5.2 uV. error_ps stayed 1.75, 3.75 and 4.25 ps at
   tt, ss_125C_1v71 and ff_n40C_1v89, and 3.50, 7.25, 8.00, 5.25 and 5.00 ps
   over the five samples as in the CI run of commit b649da9 (same benches
   and cells). gain_error_pct of samples 1 and 3 moved by 0.005 and 0.008 %,
   and every other figure was unchanged.
#. The stream bench runs its 250 uV staircase about 2.5 mV (LIKELY_MV)
   first, and the coarse staircase only when a swap state never changes
   its bit (kept). At the three corners the coarse step was 0 to 5 mV, so
   the fine staircase is the same deck as before and the coarse deck
   (4 621 iterations, 4.0 CPU s alone) is no longer run. The stream figures
   are unchanged, with the same Newton iterations in the packet and stream
   runs.
#. One ngspice session for the stream bench's packet and stream decks, the
   second run set up by alter (not tried). In a session probe on the
   staircase deck a second transient without reset saved 1.2 s of setup
   against a fresh process, and reset costs a whole setup again. The stream
   needs its sources changed from a PWL to a pulse, and an operating point
   solved after an earlier run can settle in another state of the monitor's
   latches, which the detector bench's pump runs meet and work round by
   reading the deck afresh. 4 s a CI run was not worth that hazard.
#. The stream bench's packet run without its eight zero cycles (not tried).
   The stream uses no zero packet, but about four cycles of each swap state
   would then discharge, the least that the discharge fit takes.
#. bypass=0 and the Sparse solver in place of KLU, on the 15-cycle probe.
   The transient took 20.2 and 18.7 s against 15.7 s, so the bench's
   settings are already the cheaper ones. abstol at 1e-10 or vntol at 1e-5
   left the iterations within 2 % and the transient within 4 %, as the
   earlier rounds found, and were not kept.

The changes take about 1.6 CPU s from each reading run and 4.6 CPU s from
each stream run, 26 CPU s or 0.44 CPU minutes of a whole CI run. The other
4.4 CPU minutes sit in the edges of the divider's pulse and the detector
load, which the loop has, and in the Newton iterations of the packet and
stream runs, whose step control the earlier rounds have tried without a
cut that keeps the packets. This is not mended. On the machine of this
round the group of monitor and detector benches fits its ceiling of 65 CPU
minutes (44.3 in the CI run of commit b649da9), so the monitor_stream_time
key has left signoff/pending, and the growth since commit 0306b29 is listed
under ci_cpu.
