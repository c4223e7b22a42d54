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
the lock voltage by a secant, to within 1 MHz.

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
.noise at nd over its gain from vctrl, and act through Kvco. xmnp and xmpb act
on pb alone, through the ring's gain to pb, measured by injecting 5 uA into pb.
At tt_027C_1v80 an injection of 2 uA into nd moved the ring by 46.9 MHz, and
Kvco times the shift of nd over its gain from vctrl gave 46.4 MHz.

3. Other sources
----------------

**Pump and bias.** ``cp`` with ``bias`` drives vctrl held at the lock voltage,
at the Icp code of the loop and trim code 0. .noise gives each device's noise
current into vctrl with both switches conducting and with both steered to the
dummy branch. White noise is weighted by the conducting share of the reference
period (the reset width, 1.25 %), and each device's flicker amplitude by its
mean over the period. The trim DAC conducts all the time.

**Filter resistor.** The series resistor adds 4kTR, which reaches vctrl through
C1 / ((C1 + C2)(1 + s R C1 C2 / (C1 + C2))). The kit's res_high_po also carries
flicker noise, but only with a direct current, which the filter resistor does
not carry in lock.

**Divider, PFD and reference path.** One transient runs ``divider`` at N = 24
from a 1200 MHz pulse through two copies of the kit's inv_2, the reference
through two more, ``pfd`` and ``cp`` with ``bias`` as its load. It stops once
the reference path and the first feedback edge whose whole path and detector
response fall after 1 ns have switched. Each gate on the feedback path (cell 1
to cell 3, the divider's output inverters and the dn side of the detector) and
on the reference path (the two reference inverters and the up side) is frozen
at its crossing, with every saved net held except the stack nets of that gate.
Its noise current at the node is integrated over the half swing before the
crossing, Vdd / (2 slope), and divided by the slewing current (the held node's
current). The white part is a fresh timing error each reference period, and
the flicker part is slow. The ring tap's rising edge clocks the divider and
counts here too.

**Tap and buffer.** The ring tap's falling edge and the three buffer stages
set the rising output edge. They are treated as the divider's gates, at
1200 MHz and outside the loop.

4. Results
----------

The table gives the jitter by source from one run at each corner of the
module as a command bench (``python3 model/noise.py`` under ``signoff sim``,
nominal sample), with the design loop values and the Kvco that the run
measured, on the schematic. That bench is not part of the sign-off
configuration, and the model bench calls the same function. Every figure is an
estimate as described in section 1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Jitter, ps rms, 10 kHz to 25 MHz
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Ring core, thermal
     - 3.91
     - 4.31
     - 4.29
   * - Ring core, flicker
     - 5.30
     - 4.75
     - 7.55
   * - Ring bias chain
     - 58.6
     - 61.3
     - 53.5
   * - Ring, all
     - 59.0
     - 61.6
     - 54.2
   * - Pump and bias
     - 0.79
     - 0.63
     - 0.95
   * - Filter resistor
     - 0.65
     - 0.61
     - 0.64
   * - Divider, PFD, reference path
     - 0.16
     - 0.20
     - 0.21
   * - Tap and buffer
     - 0.05
     - 0.06
     - 0.05
   * - Total (limit 12, stretch 10)
     - 59.0
     - 61.6
     - 54.2
   * - Band, lock voltage (V)
     - 41, 0.889
     - 44, 0.865
     - 33, 0.945
   * - Kvco, ring gain to pb (MHz/V)
     - 353, -1783
     - 252, -1948
     - 425, -588
   * - Sensitivity rms and mean (1e12 rad/C)
     - 25.0, 0.07
     - 23.4, 2.78
     - 28.9, -3.78
   * - L(1 MHz), total (dBc/Hz)
     - -74.3
     - -72.8
     - -75.8

The limit is 12 ps rms (stretch 10 ps) at the worst corner. The estimate is
61.6 ps at ss_125C_1v71, so the row is not met. Every source but the ring is
under 1 ps. The ring's own stages give 6.4 to 8.7 ps. The ring's bias chain gives
the rest.

5. Ring bias chain
------------------

The ring runs at a frequency set by the starve current, so a relative noise in
that current is a relative noise in frequency, at every stage at once and at
any offset. The bias chain is a string of small mirrors, and flicker noise in
them is large. The devices with the largest share at ss_125C_1v71 are listed
below (run as in section 4, from its ``noise_ring_bias.csv``). The shares add as squares.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Device
     - Jitter (ps)
     - Role
   * - xvco.xmnd
     - 39.4
     - nd diode, 1 by 0.3 um
   * - xvco.xmbd
     - 24.5
     - floor mirror diode on ibias_vco, 2 by 1 um
   * - xvco.xmnp
     - 23.9
     - pb mirror, 1 by 0.3 um
   * - xvco.xmbm
     - 15.2
     - floor mirror output, 5 by 1 um
   * - xbias.xbm_n1
     - 13.7
     - beta multiplier diode
   * - xbias.xbm_p2
     - 11.9
     - beta multiplier pfet diode
   * - xbias.xout_vco
     - 9.9
     - ring bias output mirror
   * - xbias.xbm_n2
     - 8.5
     - beta multiplier, K = 4 side
   * - xbias.xbm_p1
     - 7.4
     - beta multiplier pfet
   * - xvco.xmpd
     - 7.3
     - V-to-I pfet diode pd

The chain's noise reaches the output through the loop's high-pass. Its
flicker part falls as 1/f^3 and the high-pass rises as f^4 below the
crossover, so the total peaks at about 0.7 MHz, at -72 to -76 dBc/Hz. To
meet the row with the ring's own stages as they are, the chain's jitter must
fall from 54 to 61 ps to 8 to 10 ps, which is about 16 dB less noise power at
every corner. That needs a quieter chain in ``vco`` and ``bias``:
much larger gate area in the nd and pb diodes and in the floor mirror (flicker
falls as 1 / WL), fewer mirror stages between vctrl and the starve devices,
and a low-pass filter on the floor current, which is independent of vctrl and
so can be filtered without touching the loop.

6. Phase noise plot
-------------------

The figure below shows L(f) by source at the worst corner, from the CSV of
that run (``noise_by_source.csv`` in the run folder). It is made by
``python3 benches/plot_noise.py RUN/noise_by_source.csv doc/noise.png``.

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
the supplies. A run of the budget cost 104 to 146 CPU seconds a corner on the shared
development machine under a load of 6 to 8 runs (ring session 35 to 37 s,
divider and detector session 69 to 111 s), over the 90 s aimed at. The
divider session spends about 15 s reading its netlist, mostly the detector,
and its transient runs to the first feedback edge whose whole path falls after
the start, which at ff_n40C_1v89 is the second one.
