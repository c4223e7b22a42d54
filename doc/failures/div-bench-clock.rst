Divider bench clocked faster than the ring
==========================================

The divider bench clocked its ratio sweep through two kit inverters. At
1200 MHz and tt_027C_1v80 its input rose in 108 ps and fell in 50 ps
(10 to 90 %, full swing), and its output drove one kit inverter, so the
feedback pulse rose in 101 ps and fell in 70 ps (private copy of the
bench's deck at a 5 ps step, cells of commit aa8f3c3, schematic). In the
transistor loop at the same corner the ring tap into the divider rises in
192 ps and falls in 172 ps between 0.025 and 1.750 V, and the feedback pulse
rises in 285 ps and falls in 177 ps into the detector, the monitor and the
top-level wire (loop bench, transistor run, a private copy that saves more
nodes, same cells). The bench therefore never showed the first cell
counting the slow edges it meets in the loop, and its power figure left out
most of the output load.

The ratio sweep is now clocked by a copy of the ring's output inverter,
taken from the cells at run time, behind a sine with about the swing of the
ring's last stage. The copy carries the whole buffer into 250 fF, the
ring's own output wire and the top-level tap wire, and the feedback output
drives 35 fF. At tt_027C_1v80 the input rises in 194 ps and falls in 155 ps
between 0.033 and 1.764 V and is high 51.8 % of the period (51.9 % in the
loop), and the feedback pulse rises in 280 ps and falls in 178 ps and is
high 3.367 ns (3.366 ns in the loop). The bench now also prints the
feedback pulse width in input periods for every ratio.

Attempts, each a divider bench run on the cells of commit aa8f3c3
(schematic), with the Newton iterations of the ratio sweep:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Clock of the ratio sweep
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Two kit inverters (before)
     - 84936, no error
     - 74763, no error
     - 157118, no error
   * - Tap copy with the buffer's first two stages
     - 90029, no error
     - 82877, no error
     - 256522, no error
   * - Tap copy with the first stage and 15 fF for the second
     - 86734, count run alone
     - not run
     - 182749, count run alone
   * - Tap copy with the whole buffer into 250 fF (kept)
     - 109873, no error
     - 97255, no error
     - 180463, no error

The second stage alone, loaded by 4 fF, switched faster than it does in the
buffer and cost about ten Newton iterations a step at ff_n40C_1v89. The
whole buffer gives the same input edges within 1 ps. A lumped 15 fF in place
of the second stage costs less at tt_027C_1v80 but is a guess at that
stage's input, so the whole buffer is kept.

The cases at 2400 MHz keep the two kit inverters. No band reaches 2400 MHz
at tt_027C_1v80 (2270 MHz at the top band) or ss_125C_1v71, and the tap
copy cannot swing at that rate there: at tt_027C_1v80 it swings 0.17 to
1.60 V, and at ss_125C_1v71 the divider counted 30 and 46 for N = 15 and 23,
and again with a second copy of the tap inverter ahead of it (0.07 to
1.44 V). These cases remain a speed margin for the band search, and say
nothing about the tap's waveform.
