.. ===========================================================================
.. mon-stream-run-time.rst      256-cycle stream past the run limit
.. ===========================================================================

Monitor stream of 256 cycles does not fit a 30-minute run
=========================================================

With the step control of the reading bench (reltol 3e-5, largest step
200 ps), the timemon_stream bench took 1793, 1826 and 1849 CPU s at tt, ss
and ff, of which the 256-cycle stream took 1607 to 1660 s, and it passed its
30-minute limit at every corner (schematic with wire loads, shared 8-core
machine at a load average of about eight).

The cost was measured on a 16-cycle stream at tt_027C_1v80 (schematic), run
alone in ngspice with ``rusage all``. A monitor cycle took about 660 accepted
points and 170 rejected ones, with about 4.7 Newton iterations for each
accepted point. About 85 points sit at each of the four reference edges of the
cycle (the feedback edge follows 150 ps later), 44 at the delay crossing,
and the 200 ps step set about 150 points in the quiet parts. Loading the
devices took 72 % of the CPU time. Looser vntol or abstol and
bypass made no difference to the iterations.

The 16-cycle stream was then run with looser step control. The charge
packet change is the largest change of a cycle's charge packet from the
reading bench's settings, and a changed bit means that the 16 bits differ.
The results are listed below.

========================  ========  ========  ==========  =======  ===============
Settings                  Accepted  Rejected  Iterations  CPU (s)  Charge change
========================  ========  ========  ==========  =======  ===============
reltol 3e-5, 200 ps       10588     2766      49978       101.5    reference
reltol 3e-5, 1 ns         8631      3024      46315       91.6     16 uV
3e-5, trtol 20, 1 ns      5781      1684      33351       43.6     495 uV
3e-5, trtol 60, 1 ns      3829      647       20733       26.8     bits changed
reltol 1e-4, 400 ps       6124      1415      31007       65.0     89 uV
reltol 1e-4, 1 ns         5370      1444      29665       59.2     3.0 mV
reltol 1e-4, 2 ns         5363      1513      30900       52.9     145 uV
reltol 1e-4, 2 ns, gear   7634      2566      41905       51.0     3.8 mV
reltol 3e-4, 200 ps       6050      612       26365       59.0     175 uV
reltol 3e-4, 400 ps       4488      612       22141       46.6     923 uV
reltol 3e-4, 1 ns         3689      642       19219       36.9     bits changed
reltol 1e-3, 1 ns         2813      179       14442       24.4     bits changed
========================  ========  ========  ==========  =======  ===============

The largest step in the quiet parts buys less than a fifth of the points,
because the edges set their own steps. Every looser setting moves the charge
packets by far more than the 4 uV scatter of the reading bench. At reltol
1e-4 and a 1 ns step, a step of about 300 ps spans the start of the delay
crossing in some cycles, and the charge stop latch then flips 250 to 370 ps
early, which costs 1.4 to 1.9 mV of charge. A 400 ps step keeps that step
off the crossing. At reltol 3e-4 and above, the Newton tolerance at the
integrator (about 270 uV at 0.9 V) is wider than the 250 uV steps of the
fine threshold staircase, and the staircase came out garbled in a whole
bench run at tt_027C_1v80.

Three settings were then run as the whole timemon_stream bench at
tt_027C_1v80 (schematic), each with its threshold, packet and stream decks on
the same step control, in a separate configuration with a 50-minute limit. The results are listed below.

======================  =============  ==========  ==========  =======
Settings                Stream points  Mismatches  Count gap   CPU (s)
======================  =============  ==========  ==========  =======
reltol 1e-4, 400 ps     88904          4           1           1045
reltol 1e-4, 1 ns       78315          71          3           994
reltol 1e-3, 1 ns       40156          128         15          512
======================  =============  ==========  ==========  =======

Only reltol 1e-4 with a 400 ps step keeps the running count within its limit
of 2, and the stream bench now runs all its decks on it (STREAM_OPTIONS and
STREAM_STEP in benches/timemon.py). The reading bench keeps reltol 3e-5 and
200 ps. Run through signoff at the three corners, the bench took 897, 896
and 1015 CPU s at tt, ss and ff and gave running-count gaps of 1, 2 and 1
(schematic). It fits its 30-minute limit, but at 15 to 17 CPU minutes a
corner it takes about twice the share that the CI budget gives it, so
monitor_stream_time stays in signoff/pending. A cheaper transistor cycle
needs fewer points at the four reference edges, which the step control
alone does not give at the accuracy that the running count needs.
