Model bench over its run time
=============================

At the nominal pump code of 9 the model bench took 508, 476 and 694 CPU
seconds at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, against 250 s a
corner, and its fault reruns it at three corners. The charge fixture, the
ring fixture and the jitter estimate were profiled with ``rusage all`` and
the trials below were made. Only the first was kept.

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

5. Result
---------

With the monitor fit left out, the bench took 465, 353 and 527 CPU s at
tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 (one run a corner, schematic),
and the fault at tt_027C_1v80 took 346 s. Every corner is still over 250 s,
and the run time stays listed in ``signoff/pending``.
