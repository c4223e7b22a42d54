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

A second set of trials looked at where the stream's points go. In the
tt_027C_1v80 stream of the stream bench, a 40 ns cycle holds about 345
accepted points. About 55 of them follow each of the four reference edges
over 1.2 ns at steps of 10 to 25 ps, while the monitor's edge logic and
latches switch, about 23 sit at the end of the charge, and the 400 ps step
sets the remaining 80 to 90 in the quiet parts.

Each setting below was run on a 48-cycle stream (swap at cycle 24) of the
same deck at tt_027C_1v80 (schematic), alone in ngspice with ``rusage all``,
two at a time on the shared machine at a load average of about eight. The
scatter is the rms and the largest residual of each cycle's charge packet
about a fit in its start state (constant, linear and square terms) and the
previous bit, within each swap half. It measures how far the packets move
with the placement of the time points, which the packet model can't follow.

===============================  ========  ========  ==========  =======  ===============
Settings                         Accepted  Rejected  Iterations  CPU (s)  Scatter (uV)
===============================  ========  ========  ==========  =======  ===============
reltol 1e-4, 400 ps (bench)      17146     4008      87256       144      9.5 rms, 41 max
and trtol 14                     14123     2598      73109       112      165 rms, 602 max
and chgtol 3e-14                 12552     1779      64063       101      183 rms, 688 max
and chgtol 1e-13                 10113     461       48759       77       19 rms, 69 max
gear integration                 23488     7139      120822      162      19 rms, 41 max
clock sources without corners    14041     4794      87298       134      117 rms, 347 max
===============================  ========  ========  ==========  =======  ===============

The clock sources without corners were behavioural sources with tanh edges
of the same 80 ps 10-90 % time, which set no breakpoints. They saved 18 % of
the points but moved the charge start with the step placement. With chgtol
1e-13 most rejected points go, but the charge packets moved by 1.2 mV in
one swap state and 1.8 mV in the other from the bench setting on average, the
size of 250 to 350 ps of charge time, so the stream would no longer show the
circuit's own packets. No setting was kept.

Two ways to share work with the reading bench were tried offline on the
recorded runs of both benches at the three corners (schematic). The stream
compared with the reading bench's packets (reltol 3e-5, 200 ps) gave 22, 62
and 16 mismatched bits at tt, ss and ff against 4, 18 and 2 with the stream
bench's own packets, with the same running-count gaps of 1, 2 and 1. The
readings iterated on the stream bench's packets gave error_ps of 4.25, 2.75
and 4.50 against 3.50, 1.25 and 1.25, and raised the packet residual from 7
to 9 uV to 18 to 33 uV. Each bench therefore keeps its own packets on its
own step control, and the stream stays a bench of its own, because a merged
run would save only the coarse threshold run of about 10 CPU s.

The stream bench was then run again at the three corners on unchanged decks.
It gave the same figures and the same numbers of time points, in 1064, 1008
and 966 CPU s at a load average of five to eight. About 75 of the quiet
points of a cycle lie outside the charge window, where no node needs a
400 ps step, but ngspice holds one largest step for the whole run. A step
bound that holds only during the charge was tried in the next round and
saved under 2 % of the stream's iterations (failure note "Monitor benches
take more than their share of the CI time").

The divider's feedback pulse and the detector load raised the stream again,
to 409 accepted points a cycle against 345 (CI runs of commits b649da9 and
0306b29 at tt_027C_1v80, schematic). The quiet parts still run at the
400 ps step, and 46 of the added points sit at the two falling edges of fb
that N = 24's pulse places 3.3 ns after each rise. In a 15-cycle probe the
pulse cost about 7 % of the stream's transient time and the load about 12 %
(failure note "Monitor benches take more than their share of the CI time",
section "Divider pulse and detector load"). Both are the loop's own, so the
stream keeps them. The bench now skips its coarse staircase wherever the
fine staircase about 2.5 mV crosses in both swap states, as it does at the
three corners, which saves about 4 CPU s of its 330 to 370 s. The stream's
step control was not changed in this round.
