Settling run far over its CPU time
==================================

The settling run replaces the ring and divider with the fitted model so that
the 1.2 GHz ring no longer sets the time step. At tt_027C_1v80 it still took
1749 CPU seconds for its 88 reference cycles (maximum step 50 ps, the ring
tap's 8 fF wire capacitor kept), against a whole bench aim of about 15
minutes. Two causes were found in 60 ns probes of the same deck.

The model ring's edges still set the time points. Every edge crosses the
input bridge of the fitted divider, whose event is a breakpoint, and after a
breakpoint ngspice cuts the next step to a tenth of the last one, so each
ring cycle took about ten points. The wire capacitor on the model ring's
ideal sine output added truncation-error points of its own.

The transistor blocks are large for their activity. Bias, detector, pump,
filter and monitor make 4721 circuit equations, each Newton iteration costs
about 10 ms, and each point takes four iterations.

A first repair dropped the ring tap's wire load with the buffer, raised the
maximum step to 200 ps and moved the decks to KLU. The settling run then
took 1506 CPU seconds and the whole bench 2320 seconds.

The ring and divider were then replaced by one Verilog-A model
(``model/feedback.va``) whose output is the feedback clock itself, so the
deck holds no 1.2 GHz signal at all. Short runs of the settling deck at
tt_027C_1v80 (schematic, ten cycles from the 1 ns start) then showed that
the ring had not been the main cost. Most points sit in the 1.5 to 2 ns
after each reference and feedback edge, where the detector's window ramps
and their trip inverters switch at steps of 15 to 25 ps, and a quarter of
all steps are rejected for truncation error. The results of these probes
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Settling deck, ten cycles
     - accepted points
     - rejected
     - iterations
     - CPU s with prelude
   * - feedback model, maximum step 200 ps
     - 3962
     - 1175
     - 20024
     - 192
   * - maximum step 1 ns
     - 3496
     - 1250
     - 19217
     - 181
   * - chgtol 3e-14
     - 2438
     - 742
     - 13884
     - 151
   * - chgtol 3e-14, monitor left out
     - 2340
     - 712
     - 12798
     - 97
   * - chgtol 1e-13, monitor left out
     - 1744
     - 364
     - 9510
     - 69

The phase errors of the ten cycles moved by at most 5 ps with chgtol at
3e-14, and by up to 29 ps at 1e-13. Leaving out the monitor, which is held
preset through the settling run, moved them by at most 10 ps and cut the
cost of each iteration by about a third. In five-cycle runs from lock,
trtol = 30 and bypass = 1 left the counts unchanged, and abstol = 1e-9 with
vntol = 1e-5 saved 4 % of the iterations.

The settling run now uses the feedback model, a maximum step of 1 ns,
chgtol = 3e-14, and no monitor. The detector's own switching still sets
most of its points, so its cost follows the number of reference cycles.
