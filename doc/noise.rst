.. ===========================================================================
.. noise.rst      Jitter budget of the loop
.. ===========================================================================

Jitter budget
=============

1. Design
---------

The jitter budget (``model/noise.py``) estimates the integrated jitter of the
loop at 1200 MHz (N = 24, 50 MHz reference) from 10 kHz to 25 MHz. ngspice has
no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate from simulated sensitivities and device noise. No
figure is the jitter of a noiseless run. The budget runs on whatever netlist
it is given. All figures below come from the schematic with estimated wire
loads.

Each source is simulated on its own and shaped by the loop. The sources and
their simulations are listed below.

=============================  ===============================================  ====================
Source                         Simulation                                       Loop shaping
=============================  ===============================================  ====================
Ring core                      impulse sensitivity from charge kicks, .noise    1 / (1 + G)
                               into n1 at 24 frozen points of its cycle
Ring bias chain                .noise at the starve gates nd and pb             1 / (1 + G)
Pump and bias                  .noise of the pump current into vctrl            N G / (1 + G)
Filter resistor                4kTR through the filter to vctrl                 1 / (1 + G)
Divider, PFD, reference path   .noise at the crossing of each gate on the       N G / (1 + G)
                               feedback and reference edges
Tap and buffer                 the same, on the ring tap and the output buffer  none
=============================  ===============================================  ====================

The open-loop gain is G(s) = Icp Z(s) Kvco / (N s) exp(-s Tref / 2), with Z the
series R and C1 in parallel with C2. The single-sideband density is half the
one-sided phase density, and the jitter is sqrt(2 x integral of L(f)) /
(2 pi 1200 MHz), integrated on 20 points a decade and exact for a power law
between points. A model bench calls ``budget(env, loop)`` with the loop values
that it has fitted at the corner. Run as a command, the module finds the band
and lock voltage at the corner itself, measures Kvco over +-50 mV, and takes
the design values Icp = 70 uA, R = 14 kOhm, C1 = 24 pF, C2 = 1 pF and a
250 ps reset.

2. Ring
-------

The ring is ``vco`` with its buffer into 250 fF, the first divider cell and the
8 fF ring tap wire as loads, and the bias cell, as in the loop. One ngspice
session finds the band nearest 1200 MHz at mid-rail by a binary search and
the lock voltage by a secant, to within 1 MHz. Its operating points are
solved by source stepping, which takes less than half the iterations of
gmin stepping on this deck.

The impulse sensitivity comes from one transient (trap, 200 steps a cycle) in
which 24 charge kicks of 2 fC, each a 10 ps triangle, hit n1. The kicks are
31/24 cycles apart, so that they fall on every 24th of the cycle. The first
8 cycles are unkicked. The rising and falling edges of n1, n2 and n3 are fitted
at once with an offset for each kind of edge, a common period and a slow
quadratic drift, and each kick's phase shift is the step that it leaves in the
edges, counted only from 0.6 cycle after it. The three stages are identical,
so n2 and n3 repeat n1 two and one thirds of a cycle later. The run checks
that offset to within 0.03 cycle.

The device noise is read at 24 points of the last unkicked cycle. At each
point the ring nodes, the tap, the buffer, the divider load and the bias nodes
are held at their transient values through 1 Ohm noiseless resistors, and
.noise gives the short-circuit noise current into n1 of each device at 10 kHz
and 25 MHz, split into thermal and flicker parts. The stage devices (inverter,
starve, bank and hold devices) count here. Their thermal part is weighted by
the mean square of the sensitivity over the cycle, and each device's flicker
by the square of the cycle mean of the sensitivity times its noise amplitude.
The three stages triple the result.

The bias chain acts on all stages at once. The devices ahead of nd (V-to-I,
floor mirror, range legs, nd diode and the bias cell) are referred to vctrl by
.noise at nd over its gain from vctrl, and act through Kvco. The pb mirror
xmnp and the pb diode xmpb act on pb alone, through the ring's gain to pb,
measured by injecting 5 uA into pb. Both are read as stacks: every transistor
in series below the named one with the same gate is found in the netlist, and
each segment counts as a device at pb. Every chain device is carried as its
own power law between the two .noise points, and the densities are added
afterwards, because the filtered floor current falls much faster than 1/f
while the diodes fall close to it. At tt_027C_1v80 an injection of 2 uA into
nd moved the ring by 46.9 MHz, and Kvco times the shift of nd over its gain
from vctrl gave 46.4 MHz, with the first-cut chain.

3. Other sources
----------------

**Pump and bias.** ``cp`` with ``bias`` drives vctrl held at the lock voltage,
at the Icp code of the loop and trim code 0. .noise gives each device's noise
current into vctrl with both switches conducting and with both steered to the
dummy branch. White noise is weighted by the conducting share of the reference
period (the loop's reset width over the reference period), and each device's
flicker amplitude by its mean over the period. The trim DAC conducts all the time.

**Filter resistor.** The series resistor adds 4kTR, which reaches vctrl through
C1 / ((C1 + C2)(1 + s R C1 C2 / (C1 + C2))). The kit's res_high_po also carries
flicker noise, but only with a direct current, which the filter resistor does
not carry in lock.

**Divider, PFD and reference path.** The main transient runs ``divider`` at
N = 24, clocked at the ring's lock frequency by the divider bench's copy of
the ring's tap (the ring's output inverter behind a sine, with the buffer
into 250 fF and the tap wires), the reference (its edge at 2.2 ns) through
two copies of the kit's inv_2, ``pfd`` and ``cp`` with ``bias`` as its load.
ref and fb also carry the copy of the monitor's input devices and the 5 fF
top-level wires that the model fit's detector fixtures use, so that at
tt_027C_1v80 fb rises in 283 ps and ref in 287 ps, against 285 and 283 ps
in the loop. The divider would start its count wherever its operating point
left it, and its first feedback edge could then come up to a whole reference
period late. A short run of the divider alone (with 5 fF on its output in
place of the detector) therefore goes to its first feedback edge after 1.2 ns,
and every divider and clock net is taken a whole number of clock periods
before that edge and at least 1.2 ns ahead of it. The main run holds those
values through its operating point and releases them at 1 ps, so that its
feedback edge comes 1.2 to 2.1 ns after the start at every corner. It stops
1.5 ns after the reference edge, or, where the feedback edge has not switched
its whole path and detector response by then, 0.6 ns after a later feedback
edge. A run counts as stopped by its condition only where ngspice reports that
condition met.

Each gate on the feedback path (cell 1 to cell 3, the divider's output
inverters and the dn side of the detector) and on the reference path (the two
reference inverters and the up side) is frozen at its crossing, with every
saved net held except the stack nets of that gate. Its noise current at the
node is integrated over the half swing before the crossing, Vdd / (2 slope),
and divided by the slewing current (the held node's current, read at the
operating point of the same .noise analysis). The white part is a fresh
timing error each reference period, and the flicker part is slow.
The ring tap's rising edge clocks the divider and counts here too.

**Tap and buffer.** The ring tap's falling edge and the three buffer stages
set the rising output edge. They are treated as the divider's gates, at
1200 MHz and outside the loop.

**Nets of other cells.** The budget holds and probes nets inside other cells
by name: the ring's n1 to n3, nd, pb, pd and sum, its stacks xmnp and xmpb
and the prefixes of its stage devices, the detector flops' nets, and the
divider's path and stack nets. ngspice would create a missing net without a
word where a hold names it, so every such net and device is looked up in the
netlist before a deck is run, and a missing one stops the budget. The stack
nets of each gate on the divider and detector paths are also traced in the
netlist, as the nets reached from the gate's output through transistor
channels that drive no gate and no capacitor other than a wire load, and they
must equal the budget's own list. A stack net that is held would hide the
noise of the devices below it. A renamed stage device whose prefix is still
in use is not caught, and its noise would be counted with the bias chain.

4. Results
----------

The table gives the jitter by source from the model bench
(``benches/loop_model.py``, nominal sample, runs of commit b5a138c in the
model document, section 8) at each corner, at the nominal pump code of 9,
with the digits that the bench prints. The bench passes the loop values that it has fitted to the
schematic cells at N = 24 (band, lock voltage, Kvco, the Icp code from its
gain count, the small-signal pump current of that code, filter values and
reset width), and the budget simulates the schematic of the ring with its
quiet bias chain and the pump at that code. The small-signal current is the
DC current times the pump's near charge share (model document, section 3).
Every figure is an estimate as described in section 1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Jitter, ps rms, 10 kHz to 25 MHz
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Ring core, thermal
     - 4.175
     - 4.505
     - 4.430
   * - Ring core, flicker
     - 6.491
     - 5.022
     - 8.652
   * - Ring bias chain
     - 4.519
     - 4.899
     - 3.765
   * - Ring, all
     - 8.944
     - 8.338
     - 10.42
   * - Pump and bias
     - 1.184
     - 1.752
     - 0.9237
   * - Filter resistor
     - 0.7576
     - 0.7139
     - 0.7029
   * - Divider, PFD, reference path
     - 0.1557
     - 0.2117
     - 0.199
   * - Tap and buffer
     - 0.04967
     - 0.06389
     - 0.04757
   * - Total (limit 12, stretch 10)
     - 9.055
     - 8.553
     - 10.49
   * - Band, lock voltage (V)
     - 41, 0.827
     - 46, 0.739
     - 32, 0.840
   * - Kvco (MHz/V), Icp code, small-signal current (uA)
     - 381, 6, 53.5
     - 286, 8, 59.5
     - 448, 5, 57.8
   * - Loop crossover (MHz)
     - 1.86
     - 1.77
     - 2.06
   * - L(1 MHz), total (dBc/Hz)
     - -90.2
     - -91.1
     - -88.9

The limit is 12 ps rms (stretch 10 ps) at the worst corner. The estimate is
10.49 ps at ff_n40C_1v89, the worst corner, so the row is met at every corner
with 1.51 ps to spare there, and the stretch goal is missed at ff_n40C_1v89.
The ring sets the figure at every corner, and every other source is under
2 ps. At ff_n40C_1v89 the ring's own flicker gives 8.65 ps. The model bench
does not split it by device. In the budget's own run at that
corner with the design loop values, the nfet starve devices xns1 to xns3 gave
6.2 ps of the 6.98 ps of core flicker (failure note "Ring share of the jitter
over its 8 ps budget").

The ring's noise reaches the output through the loop's high-pass, so the
margin at ff_n40C_1v89 depends on the crossover there. On the same cells
the bench of commit 6117b34 read 8.736, 7.765 and 11.64 ps, before the model
fit's fixtures took the loop's inputs and its ring fixture stopped reading
points while the ring settled (model document, section 8). At ff_n40C_1v89
the crossover at N = 24 moved from 1.76 to 2.06 MHz, with a near share of
0.931 against 0.818 and a Kvco of 448 against 429 MHz/V, and the near share
carries the charge fixture's scatter of about 8 %. At the nominal code of
7, where N = 24 ran at code 4 with a crossover near 1.5 MHz, the same bench
read 10.09, 9.64 and 13.05 ps at the three corners. With the pump's DC
current in place of its charge (runs before the charge share), the estimate
was 8.83, 8.11 and 11.48 ps at a crossover of 1.80 MHz at ff_n40C_1v89. The
first cut's chain gave 47.3 to 71.1 ps at the three corners in the model
bench.

5. Ring bias chain
------------------

The ring runs at a frequency set by the starve current, so a relative noise
in that current is a relative noise in frequency, at every stage at once and
at any offset. The chain now has an nd diode and a pb mirror of eight 0.3 um
segments each, a floor mirror degenerated by res_high_po and filtered near
1.5 kHz, and a pd diode and range legs in pfet_01v8_lvt without
degeneration. The devices with the largest share at ff_n40C_1v89 are listed
below (model bench run of section 4, from its ``noise_ring_bias.csv``). The
shares add as squares, and each stack segment is a device of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Device
     - Jitter (ps)
     - Role
   * - xvco.xmpd
     - 2.40
     - V-to-I pfet diode pd
   * - xvco.xml2
     - 1.34
     - range 2 leg
   * - xvco.xml0
     - 1.19
     - range 0 leg
   * - xvco.xmnd
     - 1.19
     - top segment of the nd diode
   * - xvco.xmbm
     - 1.05
     - floor mirror output
   * - xvco.xml1
     - 0.90
     - range 1 leg
   * - xvco.xrbm
     - 0.76
     - floor mirror degeneration
   * - xvco.xmnd2 to xmnd8
     - 0.61 to 0.77 each
     - lower segments of the nd diode

The pb diode xmpb and the pb stack xmnp act through the ring's gain to pb.
At ff_n40C_1v89 they give 0.23 ps for xmpb, 0.12 ps for the top segment of
xmnp and 0.06 to 0.08 ps for each lower one. At tt_027C_1v80 the same figures
are 1.52, 0.75 and 0.42 to 0.47 ps, and at ss_125C_1v71 2.28, 1.00 and 0.61
to 0.66 ps. The bias cell's own devices give under 0.07 ps each, because the
floor filter removes most of their flicker. The chain's flicker falls as
about 1/f^3 in phase, and the high-pass rises as f^4 below the crossover, so
its share peaks near 0.7 to 1 MHz.

6. Phase noise plot
-------------------

The figure below shows L(f) by source at the worst corner, from the CSV
(``noise_by_source.csv`` in the run folder) of the model bench run at
ff_n40C_1v89 in the CI run of commit b2291f2, whose total is 11.89 ps. It is
made by
``python3 benches/plot_noise.py RUN/noise_by_source.csv doc/noise.png TITLE``.

.. image:: noise.png


7. Limits of the estimate
-------------------------

The frozen points are quasi-static. The thermal noise of each stage is read at
25 MHz with the stage's inner nodes at rest, so the starve devices' thermal
noise near the carrier harmonics, which the inner node capacitance filters,
is overstated. The bank switches' kT/C noise does not appear at those
frequencies. The edge window is an approximation of the time that noise
integrates into a crossing. Correlation between the bias cell's noise in the
ring and in the pump is ignored, and so are the reference source itself and
the supplies.

8. Run time
-----------

The budget's own runs took the CPU times below inside the model bench runs of
section 4 (``noise_cpu_s``), one run at a time on the shared development
machine, beside the runs of commit 6117b34 on the same cells.

==============  =================  =================
Corner          6117b34, CPU (s)   b5a138c, CPU (s)
==============  =================  =================
tt_027C_1v80    39                 34
ss_125C_1v71    44                 35
ff_n40C_1v89    44                 40
==============  =================  =================

The tap clock of the divider path is a sine without breakpoints, which took
the divider and detector session from 23.4 to 19.0 s in a pair of budget
runs at tt_027C_1v80 (failure note "Divider path deck driven unlike the
loop"). The runs of commit 0e97f7e took 63, 64 and 100 s under a load of 7
to 9 runs on 8 cores, and the earlier runs of commit 15d8890 took 112 to 136 s under a heavier load. In
two model bench runs started together at tt_027C_1v80 the budget took 82 s
before and 71 s after the holding currents were read from each .noise
analysis, the divider run was shortened by 0.8 ns and the ring deck's
operating points went to source stepping (model failure note on the bench's
run time).

Before the changes in the failure notes on the divider's wait and on the
noise plot the budget took 104 to 146 s a corner on the first cut's ring.
