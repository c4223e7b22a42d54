.. ===========================================================================
.. mon-reference-load.rst      Monitor inputs driven without the detector
.. ===========================================================================

Monitor benches drove ref and fb without the detector's load
============================================================

In the loop one kit inv_2 drives ref into the detector, the monitor and
5 fF of wire. At tt_027C_1v80 ref rises in 283 ps and falls in 113 ps there,
and it is high for 9.958 ns (design review, section 5). The monitor benches
drove ref and fb through two kit inverters into the monitor alone, which
gave 111.7 and 49.0 ps and a high time of 10.000 ns. The discharge packet
lasts the reference high time, so the benches read the monitor's gain about
0.4 % lower than the loop gives it. The staircase deck's latch edges and
vmid's ripple also differed from the loop, and their effect had not been
measured.

Fix
---

The packet and stream decks now hold, after the monitor, the gates that ref
and fb each drive inside the detector, taken from cells/pfd.spice, and 5 fF
of wire on each pin. Each input clocks two gates of each of the detector's
two flops and drives one inverter. In lock two of those four gates switch on
every edge with their other inputs high, and two hold their outputs high,
so each pair is one pfd_nand3 of twice the width. The whole reading of
benches/tmon_whole.py takes the stream deck and so the same load. The
staircase deck holds ref and fb low and has no load.

Edges at the pins
-----------------

Each load was measured in an 8-cycle stream probe at 150 ps with a largest
step of 10 ps (tt_027C_1v80, schematic, the stream deck of the bench with
the load in place of the one under test). The results are listed below.

=========================================  ========  ========  =========  ========
Load on each of ref and fb                 ref rise  ref fall  ref high   fb rise
=========================================  ========  ========  =========  ========
none (commit 880c8b0)                      111.7 ps  49.0 ps   10.000 ns  111.8 ps
whole pfd cell, 5 fF                       282.3 ps  112.2 ps  9.958 ns   282.9 ps
four pfd_nand3 and two pfd_inv as drawn    283.5 ps  112.2 ps  9.957 ns   284.0 ps
switching gates and first pfd_inv only     234.0 ps  93.8 ps   9.971 ns   234.8 ps
switching and held gates with m=2          229.6 ps  92.3 ps   9.971 ns   230.4 ps
two double gates and one pfd_inv (kept)    290.5 ps  115.6 ps  9.957 ns   291.1 ps
=========================================  ========  ========  =========  ========

Without the held gates ref rises 17 % faster, so they cannot be left out. The
multiplier m on a subcircuit instance did not widen the kit's devices in
ngspice, so the m=2 row holds one gate of each kind.

Attempts
--------

Every bench run below was made through signoff on the schematic with one
ngspice thread. The CPU times come in pairs run side by side at
tt_027C_1v80, the run of commit 880c8b0 first.

#. The four gates and two inverters of each input as drawn (56 devices).
   The timemon bench read error_ps 2.50 ps against 1.75, and took 65.4
   against 54.1 CPU s. The packet run took 94 995 against 88 062 Newton
   iterations and 57.6 against 46.5 s of transient time.
#. The load on ref alone, with the two double gates. In a probe of the
   reading bench at tt the zero reading, which takes both edges from ref,
   then differed from the reading by 41.2 ps (zero_offset_ps), and error_ps
   read 44.5 ps (probe without signoff's start-up settings). fb therefore
   takes the same load as ref.
#. Two double gates and one inverter on each input (28 devices, kept,
   commit 9dd5348). The timemon bench read error_ps 3.50, 3.75 and 4.50 ps
   at tt, ss_125C_1v71 and ff_n40C_1v89, and 4.00 to 7.50 ps over the five
   samples. It took 68.6 against 56.3 CPU s. The timemon_stream bench read
   26, 140 and 0 stream_mismatches with running counts within 1, 1 and 0,
   and took 364.3 against 318.1 CPU s. Its stream run took 544 318 against
   503 824 Newton iterations.

A probe with the same decks and only ideal 28 fF capacitors on ref and fb
(323 ps rise) took 3.7 % more iterations than the bench, against 8.8 % with
the gates, both run alone in ngspice. The rest of the cost is the load's devices, which added about
7 % to the time of each iteration.

Latch and vmid
--------------

The staircase deck strobes the comparator through two kit inverters (63.5
and 31.6 ps) where the edge cell's latch gives 89 and 67 ps. A copy of the
edge cell's latch path (reference buffer, the other gates on rib, strobe
gate and latch driver, 12 devices) gave 89.4 and 66.2 ps. On a staircase of
25 uV steps the threshold moved by +25 uV in swap state 0 and -25 uV in
swap state 1, and on the bench's 250 uV staircase it did not move. The
staircase runs took 12 122 against 8 802 and 20 035 against 14 533
iterations. The kit inverters are kept.

The loop filter on vmid, with hold released and vctrl at 0.83 V, lowered
vmid's ripple from 4.1 to 5.1 mV to 2.8 to 3.8 mV peak to peak, against 3.4
to 3.8 mV in the loop. In a probe of the reading bench at tt it moved
error_ps from 1.75 to 3.75 ps, gain_error_pct from 0.41 to 0.67 % and
zero_offset_ps from -0.13 to 1.08 ps, and raised packet_residual_uv from
11.2 to 17.3 uV. The bench keeps the bias cell alone on vmid.

Spread of the figures
---------------------

The placement of the time points alone moves the figures. The reading
bench's decks of commit 2bfe507 were run at tt with the packet run's largest
step set as listed below, with signoff's start-up settings.

============  ========  ==============  ==============  ==========
Largest step  error_ps  gain_error_pct  zero_offset_ps  Iterations
============  ========  ==============  ==============  ==========
190 ps        3.50      0.88            -0.45           93 846
200 ps        1.75      0.41            -0.13           93 261
210 ps        4.50      0.76            0.89            92 496
250 ps        5.00      0.96            0.90            91 498
300 ps        1.50      0.26            0.16            89 262
============  ========  ==============  ==============  ==========

One run therefore resolves error_ps to about 3 ps and the gain to about
0.6 %. The vmid trial moved no figure by more. A largest step of 300 ps
saves 4.3 % of the packet run's iterations, but it is the step of the
detector's and the model's packet runs too, and it was not taken.

Cuts in the same benches
------------------------

Two cuts were made (commit 2bfe507). The decks start one reference period
after a single preset ramp (preset released after the edge at 25 ns, first
cycle at 45 ns in place of 85 ns), which saved 2.5 % of the packet run's
iterations (93 261 against 95 614). The coarse staircase covers +-30 mV in
place of +-60 mV, which saved 48 % of its iterations (4 621 against 8 833)
and found the same step at every corner. With both cuts the timemon bench
read 1.75, 3.75 and 4.25 ps at tt, ss_125C_1v71 and ff_n40C_1v89 and 3.50
to 8.00 ps over the samples, and the timemon_stream bench 8, 140 and 12
stream_mismatches with running counts within 1. Side by side at tt, timemon
took 61.6 against 55.1 CPU s and timemon_stream 377.9 against 337.4 CPU s.

Both benches still take about 12 % more CPU time than before. The stream's
cost sits in the switching after each reference edge, where the step
control cannot be loosened without moving the packets (failure note
"Monitor stream of 256 cycles does not fit a 30-minute run"), so no equal
cut was found.
