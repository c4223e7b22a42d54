.. ===========================================================================
.. bench-time.rst      Block benches over their CPU share
.. ===========================================================================

Block benches over their CPU share
==================================

1. Cause
--------

In the CI run of commit e977200 the tuning, divider, pfd and pump benches
took 39.4 CPU minutes at the three corners, against a ceiling of 25 for the
four of them. Each bench was profiled at tt_027C_1v80 with ``rusage all``
(schematic). Parsing and subcircuit expansion took under 2 s a deck, and
loading the devices took about three quarters of every analysis, so the CPU time of
these benches follows their Newton iterations and time points, not the number
of decks.

The old benches are listed below, with the count of each from its own log.

.. list-table::
   :header-rows: 1
   :widths: 12 44 22 22

   * - Bench
     - Runs
     - Accepted points
     - Iterations
   * - tuning
     - 131 transients in one session, 6.5 periods each at 50 steps a period
     - 51212
     - 205890
   * - divider
     - 15 transients, one for each case, each 6.2 output periods from a
       random state at 16 steps an input period (25 at 2400 MHz)
     - 29435
     - not summed
   * - pfd
     - 300 ns settling run and six 83 ns bisection trials, all at trtol=1
     - 10171
     - about 55000
   * - pump
     - two DC sweeps, 128 operating points and a 4 us transient
     - not counted
     - not counted

2. Changes
----------

2.1 Tuning
~~~~~~~~~~

Every band still has its own low and high point, because the overlap and
order rows read every adjacent pair. The sweep runs now count frequency from
the first rising edge after release in place of the third, and take 30 steps
a period in place of 50. On the runs of the old bench at tt_027C_1v80,
counting from the first edge moved every band by less than 0.21 %, and from
the second by less than 0.022 %. The detail runs in the band nearest
1200 MHz, which give the gain, duty cycle and power, keep 2 skipped edges and
50 steps.

2.2 Divider
~~~~~~~~~~~

The thirteen ratios now run in one transient at 1200 MHz input, from 24 down
to 12, with the ratio bits stepped through a 1 kOhm source resistance as the
logic writes them, and 15 and 23 at 2400 MHz run in a second transient. Each
run starts from a random state. 1200 MHz is the top of the output range, so
every ratio runs at or above its own N x 50 MHz. The first segment of a run
counts three whole periods after two periods of start-up, as before. A later
segment starts from a chain that already counts the ratio before it in steady
state, so it counts two whole periods, taken from the first output edge more
than two input periods after the bits change. The input step stays at 16
steps an input period (25 at 2400 MHz).

2.3 PFD
~~~~~~~

The settling run takes trtol=3, and each trial is back at trtol=1 because
every reset reloads the netlist options. The window edges are searched from 60
to 100 ps (fine) and from 320 to 480 ps (coarse) in place of 0 to 160 and 0 to
1280 ps. The ranges lie on the same 2.5 and 20 ps grids, so at the same vc a window
inside its range reads exactly as before, in four trials in place of six. A
window outside its range reads as the nearer end, which is on the same side of
every row limit. The
coarse search ends after three trials, so the fourth trial stops after its two
fine cycles.

2.4 Pump
~~~~~~~~

The pump bench is unchanged. It took 32, 19 and 40 CPU s at tt, ss and ff
in the runs of section 4.

3. Figures before and after
---------------------------

Old and new benches were run back to back at tt_027C_1v80, and for the pfd
and divider also at ss_125C_1v71, where the fine window is nearest its upper
limit, and at ff_n40C_1v89, where the divider costs most (schematic). The old
figures at ss and ff for the tuning bench are those of the CI run of commit
e977200. The figures are compared below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_027C_1v80, old and new
     - ss_125C_1v71, old and new
     - ff_n40C_1v89, old and new
   * - tuning fmin_mhz
     - 385.21, 384.30
     - 361.3, 361.09
     - 429.7, 427.48
   * - tuning fmax_mhz
     - 2285.5, 2279.9
     - 1834, 1828.9
     - 3027, 3019.3
   * - tuning overlap_pct
     - 33.91, 33.80
     - 49.7, 49.86
     - 40.0, 39.54
   * - tuning monotonic_errors
     - 0, 0
     - 0, 0
     - 0, 0
   * - divider count_errors
     - 0, 0
     - 0, 0
     - 0, 0
   * - divider power_uw
     - 228.5, 228.1
     - 213.7, 213.8
     - 245.6, 245.9
   * - pfd fine_window_ps
     - 81.25 and 83.75, the same
     - 83.75, the same
     - 81.25 and 83.75, the same
   * - pfd coarse_window_ps
     - 430, 430
     - 430, 430
     - 410 and 430, the same
   * - pfd min_pulse_ps
     - 290.15, 290.43
     - 384.37, 387.13
     - 227.78, 227.46
   * - pfd power_uw
     - 461.01, 461.61
     - 443.58, 443.84
     - 474.17, 474.72

At tt_027C_1v80 the new sweep reads every band 0.13 to 0.58 % slower than the
old one and moves the overlap of each band pair by -0.63 to +0.45 points. The
gain, duty cycle and power in the band nearest 1200 MHz are unchanged within
0.01 %, and the divider's counts per segment are exactly N everywhere.

4. CPU time
-----------

The machine ran 8 to 12 other simulations during these runs, which moves the
CPU time of one run by a third and more, so the counts from ``rusage all``
are given beside it. Accepted points are summed over every analysis of the
bench. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Bench
     - Corner
     - Accepted points, old and new
     - Iterations, old and new
     - CPU s, old and new
   * - tuning
     - tt_027C_1v80
     - 51212, 23924
     - 205890, 107879
     - 327, 202 (side by side)
   * - divider
     - tt_027C_1v80
     - 29435, 17932
     - not summed, 104003
     - 172, 124
   * - divider
     - ss_125C_1v71
     - 29375, 17900
     - not summed, 92522
     - 173, 83
   * - divider
     - ff_n40C_1v89
     - 33833, 19038
     - not summed, 178222
     - 396, 224 (side by side)
   * - pfd
     - tt_027C_1v80
     - 10171, 6106
     - about 55000, about 34000
     - 286, 189
   * - pfd
     - ss_125C_1v71
     - 8339, 5653
     - not summed
     - 279, 158
   * - pfd
     - ff_n40C_1v89
     - 10743, 6587
     - not summed
     - 276, 202 (side by side)

The new benches took 1571 CPU s (26.2 minutes) at the three corners in these
runs: tuning 202, 142 and 156 s, divider 124, 83 and 224 s, pfd 189, 158
and 202 s, and pump 32, 19 and 40 s. The old benches took 0.8 to 1.3 times
their CI times in the same conditions (pfd 286, 279 and 276 s against 321,
255 and 299 s). Scaled by the ratio of old and new CPU time of each bench
here, the four benches come to about 24.8 CPU minutes of the CI run, and
scaled by the accepted points to about 23.0. Only the next whole CI run
gives the figure against the ceiling of 25.

5. Trials not kept
------------------

The trials below were made at tt_027C_1v80 unless named otherwise (schematic,
``rusage all`` counts of the analysis alone).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Trial
     - Result
   * - Divider, N = 24 at 1200 MHz, step set by the truncation error alone
     - 10853 in place of 15001 iterations, but counts of 33, 24 and 26 in
       place of 24, because the sine source was sampled too coarsely
   * - Divider, N = 24, gear integration
     - 17836 iterations, 19 % more than trap
   * - Divider, N = 24, 12 steps an input period
     - 12870 iterations, 14 % fewer, kept at 16 for the iterations at
       ff_n40C_1v89 recorded in the bench
   * - Divider, first two ratios of the sweep, 24 steps an input period
     - 38341 in place of 50971 iterations at ff_n40C_1v89, but 31070 in
       place of 24809 at tt_027C_1v80, so 16 was kept
   * - Divider, each ratio at its own N x 50 MHz in one run (planned,
       not run)
     - one run takes one maximum step, that of 1200 MHz, so the lower
       ratios would take up to 32 steps an input period, about 22300
       points against 17000 at 1200 MHz
   * - PFD settling run at trtol=7
     - 9220 in place of 19235 iterations and vc 1.3 mV lower at tt, but
       25699 in place of 21086 iterations at ff_n40C_1v89, and at
       ss_125C_1v71 the reset pulse read 21 ps wider and one fine window
       edge 2.5 ps lower
   * - PFD settling run at trtol=3
     - kept: 12906 iterations at tt with vc 0.1 mV from trtol=1, and
       19541 at ff_n40C_1v89
