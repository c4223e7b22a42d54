Model bench over its run time
=============================

At the nominal pump code of 9 the model bench took 508, 476 and 694 CPU
seconds at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, against 250 s a
corner, and its fault reruns it at three corners. The charge fixture, the
ring fixture and the jitter estimate were profiled with ``rusage all`` and
the trials below were made in two rounds (sections 1 to 4, then 5 to 11).
Sections 1, 9 and 10 describe the trials that were kept.

The counts of the charge fixture were taken by running the bench's own
``fit_charge.sp`` of the corner on its own, with the run folder's
``.spiceinit``, and its results are byte for byte those of the bench run.
Note that the same deck run without that ``.spiceinit`` (which sets
``ngbehavior=hsa``) gives another operating point and a near share of 0.976
in place of 0.757 at ff_n40C_1v89, so a probe of the fixtures must run under
the configuration's init.

1. Monitor fit left out of the model bench (kept)
-------------------------------------------------

No row of the model bench reads the monitor fit. Its lock runs last 32 us,
and the trim takes its first monitor reading 328 us after the lock flag, so
the lock runs now take an ideal monitor (unit gain, 5 ns charge delay, no
kick). At all three corners the feedback edge and lock flag listings and the
``lock.txt`` of both lock runs came out byte for byte those of the runs with
the fitted monitor, and so did every figure the bench prints and its noise
tables. This saves the 56 to 61 CPU s of the seven-cycle packet run. The trim
run keeps the fit. The bench's configuration no longer lists tmon_edge,
tmon_pump and tmon_comp, and a run at tt_027C_1v80 without them printed every
figure and wrote the noise tables exactly as before (311 CPU s).

The whole bench at tt_027C_1v80 took 395 s with the fit (44 s of it the fit)
and 381 s without it, in two runs started 90 s apart on exported copies of
the sources. In that pair the unchanged charge fixture took 76 and 110 s, so
the load of the machine moved the parts by more than the saving.

2. Charge fixture at ff_n40C_1v89
---------------------------------

The counts of the 18-cycle transient are listed below (``rusage all``, one
run each).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Run
     - Time points
     - Rejected
     - Iterations
     - Matrix load (s)
     - Elapsed (s)
   * - tt_027C_1v80, trap
     - 2440
     - 345
     - 12567
     - 68.9
     - 106
   * - ff_n40C_1v89, trap
     - 3011
     - 451
     - 30655
     - 184.1
     - 272
   * - tt_027C_1v80, gear
     - 3818
     - 811
     - 17499
     - 105.6
     - 162
   * - ff_n40C_1v89, gear
     - 4108
     - 870
     - 23190
     - 149.9
     - 233
   * - tt_027C_1v80, trap, rshunt 1e12
     - 2447
     - 351
     - 12606
     - 86.3
     - 133
   * - ff_n40C_1v89, trap, rshunt 1e12
     - 3026
     - 455
     - 31198
     - 199.1
     - 299

The expansion and parsing of the netlist take 2 to 3 s under the
configuration's init, not the 24 s seen without it. The operating point
needs one pass of dynamic gmin stepping. In runs of the same deck stopped at
11, 31 and 51 ns at ff_n40C_1v89, the 11 ns before the first reference edge
took 47 time points and 177 iterations (3.8 a point), while the first two
cycles took 10.3 and 10.0 iterations a point. The iterations are therefore
spent through every cycle and not at the start. ff_n40C_1v89 also takes 23 %
more time points, and its accepted points are spread over the cycle like
those at tt_027C_1v80. About a third fall within 0.1 ns before and 1.6 ns
after the reference edge, where the detector and pump switch, and the rest
in the settling after them and at the falling clock edges. A shunt of 1e12 Ohm on every
node changed neither count, so no floating node is being chased. Gear
integration cut the iterations a point at ff_n40C_1v89 from 10.2 to 5.6,
which points at trapezoidal ringing on a stiff node, but it added time points
at both corners and was slower at tt_027C_1v80.

Neither option can be kept, because each moved the fitted shares far beyond
what the rows allow. The shares are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - s_near
     - s_far
     - rms residual (fC)
   * - tt_027C_1v80, trap (bench)
     - 0.829
     - 0.777
     - 2.32
   * - tt_027C_1v80, gear
     - 0.853
     - 0.771
     - 0.92
   * - tt_027C_1v80, rshunt 1e12
     - 0.774
     - 0.853
     - 2.45
   * - ff_n40C_1v89, trap (bench)
     - 0.757
     - 0.693
     - 2.03
   * - ff_n40C_1v89, gear
     - 0.800
     - 0.737
     - 1.41
   * - ff_n40C_1v89, rshunt 1e12
     - 0.753
     - 0.710
     - 1.83

A shunt that carries 1 pA at 1 V cannot move the charge of a cycle by a
femtocoulomb, so the moves of up to 0.055 in s_near and 0.076 in s_far show
how loosely 16 cycles at the default tolerances hold the curve, rather than
an effect of the option. The fixture is left as it was.

3. Ring fixture steps
---------------------

The ring fixture ran 17 transients over 57 (band, vctrl) points at
tt_027C_1v80, in one session. Every point is read. Replaying the 13 band
searches on the measured points reads all 31 points at vmid, and the 13
picked bands take the other 26 at the two taps, so no point can be left out. At 40 steps a period at the fastest point of a
run it took 21217 time points, 709 of them rejected, and 85924 iterations,
and at 30 steps 16926 points, 1024 rejected and 72538 iterations (the counts
of the session at its end). The CPU time was 76 and 90 s, in runs made at
different times, so the counts are the measure. With 30 steps the measured
frequencies fell by 0.13 % on average and by up to 0.19 %, N = 15 picked band
23 in place of 22, the slope of the tuning curve at the lock point moved by
up to 2.1 %, and bw_min_mhz moved from 1.660 to 1.672, bw_max_mhz from 3.360
to 3.340 and pm_min_deg from 59.44 to 59.46. A band choice and the jitter
estimate at ff_n40C_1v89 cannot take such moves, so the fixture keeps 40
steps.

4. Jitter estimate kicks and frozen points
------------------------------------------

The jitter estimate at tt_027C_1v80 ran five transients and 52 ``.noise``
analyses in 86 CPU s (40 s in the ring session, 46 s in the divider and
detector sessions). The ring session took 9478 time points and 30963
iterations, and the two divider sessions 994 points and 3855 iterations, so
most of the divider's time is its ``.noise`` analyses at the path edges. The
trials below were run with the N = 24 loop of the bench run at
tt_027C_1v80.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - jitter_ps
     - ring session (CPU s)
     - whole estimate (CPU s)
   * - 24 kicks, 24 frozen points (bench)
     - 9.029
     - 39.9
     - 85.6
   * - 12 kicks, 24 frozen points
     - 8.546
     - 22.9
     - 66.7
   * - 24 kicks, 12 frozen points
     - 8.946
     - 35.4
     - 77.2

Fewer kicks moved the estimate by 0.48 ps and fewer frozen points by 0.08 ps,
against 0.09 ps of margin at ff_n40C_1v89, so both stay at 24. The divider's
path edges carry 0.14 to 0.19 ps of the estimate, and each is a source of the
budget, so none is left out.

5. Ringing in the charge fixture
--------------------------------

The bench's ``fit_charge.sp`` was run to 51 ns (the enable and the first two
reference cycles) with every node saved. In the 1 ns steps between edges,
v(ref) and v(fb), the outputs of the bench's second inverters, change sign
at every step by 0.6 mV at ff_n40C_1v89 and 0.9 mV at tt_027C_1v80 without
decaying. The detector's outputs and 175 (ff_n40C_1v89) to 218
(tt_027C_1v80) of its internal nodes change sign by more than 0.1 mV at more
than 50 steps of the 51 ns. This is the trapezoidal rule's undamped
response on stiff nodes, whose time constants of tens of picoseconds lie far
below the step. No source edge in the deck is ideal (the clocks are 100 ps
edges through 50 Ohm and two inverters) and every ringing node drives a load,
so the deck holds no artefact to remove. vctrl and the C1 node move smoothly
between steps, so the ringing does not enter the measured charge directly.

Damping the rule with ``xmu=0.4`` was tried on the same 51 ns. The counts are
listed below (``rusage all``, two runs at a time).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run
     - Time points
     - Rejected
     - Iterations
     - CPU (s)
   * - tt_027C_1v80, trap (bench)
     - 307
     - 42
     - 1498
     - 16.4
   * - tt_027C_1v80, xmu 0.4
     - 291
     - 35
     - 1450
     - 16.0
   * - ff_n40C_1v89, trap (bench)
     - 358
     - 48
     - 3332
     - 33.3
   * - ff_n40C_1v89, xmu 0.4
     - 384
     - 57
     - 4009
     - 39.6

The damping added 20 % to the iterations at ff_n40C_1v89, where the time
goes, so it was not kept.

6. Where the charge fixture spends its iterations
-------------------------------------------------

The same 51 ns were run with stops through the second cycle, whose
reference edge is at 31 ns, feedback edge 25 ps later, feedback fall at
36 ns and reference fall at 41 ns. The iterations and time points of each
window are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Window (ns)
     - ff iterations
     - ff points
     - tt iterations
     - tt points
   * - 0 to 30.9, operating point, enable, first cycle
     - 1747
     - 194
     - 776
     - 163
   * - 30.9 to 32, pulses and reset
     - 560
     - 75
     - 260
     - 58
   * - 32 to 35, settling
     - 150
     - 28
     - 168
     - 31
   * - 35 to 38, feedback fall
     - 207
     - 25
     - 107
     - 25
   * - 38 to 40.9, quiet
     - 12
     - 6
     - 16
     - 6
   * - 40.9 to 44, reference fall
     - 629
     - 63
     - 285
     - 56
   * - 44 to 50.9, quiet
     - 31
     - 13
     - 44
     - 17

ff_n40C_1v89 takes about twice the iterations of tt_027C_1v80 in the pulses
and after both falling edges, at a similar number of points. The nodes that
swing in those windows are the detector's lock-window circuit (the refd delay
chain, the short, fine and coarse ramps and hq), which restarts at the
falling reference edge. The fixture does not read the windows, but they are
part of the pfd cell, so their iterations stay. The quiet 1 ns steps take two
or three iterations each at both corners.

7. Fewer charge cycles
----------------------

The charge curve was refitted with each error left out in turn, on the bench
run's cycles and on a reference run of the same 18 cycles at tt_027C_1v80
with chgtol 1e-16, trtol 1 and a maximum step of 200 ps. The reference took
26175 time points, 7107 of them rejected, 82725 iterations and 689 CPU s,
against 2440 points, 345 rejected, 12567 iterations and about 106 s for the
bench's fixture. The near shares are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cycles fitted
     - tt, bench
     - tt, reference
     - ff, bench
   * - all 16
     - 0.829
     - 0.827
     - 0.757
   * - without 25 ps
     - 0.831
     - 0.839
     - 0.757
   * - without 50 ps
     - 0.971
     - 0.829
     - 0.756
   * - without 100 ps
     - 0.648
     - 0.820
     - 0.757
   * - without 200 ps
     - 0.777
     - 0.825
     - 0.762
   * - without 400 ps
     - 0.840
     - 0.828
     - 0.763
   * - without 700 ps
     - 0.770
     - 0.826
     - 0.746
   * - without 1000 ps
     - 0.833
     - 0.829
     - 0.761
   * - without 1500 ps
     - 0.814
     - 0.828
     - 0.758

At the bench's tolerances one error left out moves the near share by up to
0.18 at tt_027C_1v80, because single cycles are off by several femtocoulombs
(the -50 ps cycle carries +1.93 fC in the bench run and -3.02 fC in the
reference). In the reference no error moves it by more than 0.012, but that
run costs 6.5 times the fixture. chgtol 1e-16 alone, at the bench's 1 ns
step, gave s_near 0.832, s_far 0.766 and a residual of 0.81 fC with the 18
cycles, at 9722 time points, 2504 rejected, 35819 iterations and 202 CPU s,
and with 14 cycles (25, 50, 100, 200, 700 and 1500 ps of each sign) s_near
0.830, s_far 0.755 and 0.96 fC, at 7443 points, 1910 rejected, 27474
iterations and 155 s (both at tt_027C_1v80, run side by side). Fewer,
better-settled cycles therefore hold the curve more tightly than the 18 now,
but cost 2.2 times the bench's iterations or more. The fixture is left as it
was. The bench's near share at
tt_027C_1v80 lies within 0.002 of the reference (far share 0.777 against
0.765, knee 124 against 153 ps, residual 2.32 against 0.81 fC). The
reference was not run at ff_n40C_1v89, where it would take about 1500 CPU s.

8. Ring fixture settling
------------------------

Each ring point is held for two settling periods and three measured ones.
With one settling period the fixture at tt_027C_1v80 took 17336 time points,
541 rejected, and 70152 iterations, against 21217, 709 and 85924. The measured
frequencies moved by up to 1.75 % (band 32 at the lower tap), N = 14 picked
band 20 in place of 19, and band 32 of N = 20 no longer reached 1000 MHz, so
the loop gain could not be read. Two settling periods are kept. The three
measured periods are the least whole pattern of the 2/3 load, so fewer were
not tried.

9. Operating points by source stepping (kept)
---------------------------------------------

Every transient of the ring fixture starts with an operating point that
fails plain Newton and then takes a pass of dynamic gmin stepping. At
tt_027C_1v80 the 17 operating points took 17340 iterations and 18.0 s of the
fixture's 112.8 s of analysis. The first operating point of the deck was run
alone with the options below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Option
     - Iterations
     - Analysis (s)
   * - none (gmin stepping)
     - 993
     - 1.25
   * - noopiter
     - 892
     - 1.07
   * - itl1=500
     - 1393
     - 1.81
   * - gminsteps=0 (source stepping)
     - 394
     - 0.52

With ``gminsteps=0`` the whole fixture at tt_027C_1v80 took 7217 iterations
and 5.8 s for its operating points, and 21193 time points, 703 rejected, and
85935 iterations for its transients. The measured frequencies moved by
0.008 % rms and by 0.022 % at most. N = 15 picked band 23 in place of 22, as
in the trial of 30 steps a period, because its count lies at a rounding edge,
and N = 15 sets no figure at that corner. bw_min_mhz moved from 1.6603 to
1.6617, bw_max_mhz from 3.3597 to 3.3601 and pm_min_deg from 59.444 to 59.443
(fixture alone, with the bench's pump fit). At ff_n40C_1v89 the 14 operating
points took 6786 iterations, every band and code stayed, Kvco moved by up to
0.34 %, bw_max_mhz from 2.752 to 2.761 and pm_min_deg from 56.46 to 56.45.
The ring fixture keeps ``gminsteps=0``.

The same option in the jitter estimate's ring deck took its operating points
from 3.1 to 0.4 CPU s at tt_027C_1v80 and moved the estimate from 9.0292 to
9.0333 ps (ring bias chain 4.022 to 4.031 ps), and is kept. In the divider
deck, whose first operating point starts from a held state, the first step
took 11.4 s in place of 5 to 7 s, so that deck keeps gmin stepping. The pump
and filter fixture runs 53 passes of gmin stepping in its 19 sweeps, 33 of
them at the points of the three coarse tap sweeps, but with ``gminsteps=0``
it took 24.8 s against 21.1 s in two runs back to back, so it keeps gmin
stepping too. A limit of 200 in place of 50 iterations a sweep point
(``itl2=200``) took its iterations from 24954 to 31016 (two runs side by
side), because those points do not converge without stepping, and was not
kept either.

10. Jitter estimate's operating points and divider run (kept)
-------------------------------------------------------------

The CPU time of each ngspice command of the estimate at tt_027C_1v80 is
listed below (read from the process between commands). The divider session's
run to the path edges costs more than its ``.noise`` analyses.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Commands
     - CPU (s)
   * - ring session, transients (lock probes, pb gain, kicks)
     - 3
     - 42.9
   * - ring session, ``.noise`` at frozen points and edges
     - 31
     - 3.7
   * - ring session, operating points
     - 7
     - 2.8
   * - divider start session, load and run
     - 3
     - 3.8
   * - divider session, load
     - 1
     - 4.0
   * - divider session, held operating point and run to the path edges
     - 2
     - 22.5
   * - divider session, ``.noise`` at the path edges and the pump
     - 21
     - 16.0
   * - divider session, operating points for the holding currents
     - 19
     - 5.1

Each path edge took a separate operating point for the current that holds
its node, and the ``.noise`` analysis after it solved the same point again.
With ``keepopinfo`` in both noise decks the analysis keeps its operating
point, and the current is read from it. The estimate at tt_027C_1v80 came out
the same to every printed digit (9.029215 ps), and the operating points took
3.1 in place of 7.9 CPU s. This is kept.

The divider's start state is now taken 1.2 ns in place of 2 ns before its
feedback edge, and the reference edge comes at 2.2 ns in place of 3 ns. The
divider session then took 300 time points and 1175 iterations, where it took
359 points and 1393 iterations before. The path's share moved from 0.1445 to
0.1450 ps and the estimate from 9.029215 to 9.029222 ps at tt_027C_1v80, and
at ff_n40C_1v89 the estimate was 11.9136 ps against 11.91. This is kept.

Four unkicked lead cycles in place of eight, for the ring's kick run, moved
the estimate from 9.029 to 9.093 ps (core flicker 6.754 to 6.841 ps), because
the frozen points lie in a cycle that is not yet settled, so eight are kept.
The two ``.noise`` frequencies are the least that give each device's flicker
slope, and each path edge is a source of the budget, so neither was cut.

11. Netlist loading
-------------------

The kit's model files make a deck of 124601 lines. At ff_n40C_1v89 the charge
deck took 0.55 s to load, 2.54 s to expand its subcircuits and parameters and
0.94 s to parse. The sessions' loads took 1.1 to 1.3 s for the ring, pump and
divider start decks and 4.0 s for the jitter estimate's divider deck, whose
hundreds of holding sources add to it. The bench loads eight decks, about 15
to 20 s a corner. Each fixture simulates its own circuit, and one deck for two
fixtures would evaluate the devices of both at the finer time step of either,
so no deck was merged.

12. Result
----------

With the monitor fit left out, the bench took 465, 353 and 527 CPU s at
tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 (one run a corner, schematic),
and the fault at tt_027C_1v80 took 346 s. With the changes of sections 9 and
10 (commit 0e97f7e) it took 253, 233 and 506 s, one run a corner at a load of
7 to 9 runs on 8 cores, and the fault at tt_027C_1v80 took 371 s. Exported
copies of commits df261b1 and 0e97f7e started together at tt_027C_1v80 took
328 and 317 s. The figures moved as listed below (model bench, schematic).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure, before and after
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - bw_min_mhz
     - 1.660, 1.662
     - 1.528, 1.532
     - 1.457, 1.457
   * - bw_max_mhz
     - 3.360, 3.360
     - 3.206, 3.204
     - 2.752, 2.761
   * - pm_min_deg
     - 59.44, 59.44
     - 59.62, 59.63
     - 56.46, 56.45
   * - lock_us
     - 18.07, 18.13
     - 18.75, 18.77
     - 18.43, 18.43
   * - jitter_ps
     - 9.029, 9.030
     - 8.312, 8.313
     - 11.91, 11.89

The fitted shares of the charge fixture and every band and code of the lock
runs are unchanged. ff_n40C_1v89 is still about twice the 250 s, set by the
charge fixture, and the run time stays listed in ``signoff/pending``.
