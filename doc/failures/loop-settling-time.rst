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

Transistor run
--------------

The transistor run then set most of the bench's time. Its cost was probed
at tt_027C_1v80 (schematic) on the deck of the recorded tt run, cut to
100 ns (the prelude's span and four reference cycles), with ``rusage``
after the transient. Every run was made one thread each while three to
seven other simulations shared the machine, so CPU seconds vary by about
10 % between runs of equal work. The counts below are exact.

.. list-table::
   :header-rows: 1
   :widths: 36 13 11 13 11 16

   * - Transistor deck, 100 ns
     - accepted points
     - rejected
     - iterations
     - CPU s
     - largest feedback edge move
   * - 40 ring steps a cycle, as recorded
     - 5027
     - 211
     - 23154
     - 235
     - reference
   * - chgtol 3e-14
     - 4893
     - 63
     - 22068
     - 253
     - 11.8 ps
   * - bypass 1
     - 5027
     - 221
     - 23265
     - 189
     - 8.3 ns
   * - abstol 1e-9, vntol 1e-5
     - 5023
     - 212
     - 22526
     - 221
     - 3.3 ps

The accepted points follow the maximum step alone (100 ns at 20.8 ps is
4800 steps), and each takes about 4.5 Newton iterations. Four fifths of the
time goes to loading the 7131-equation matrix, so the cost of the run is
the ring's step bound times the full chip's device count.

No option was kept. chgtol saves 5 % of the iterations but moves the
feedback edges by 12 ps within four cycles, a third of a step correction.
abstol and vntol save 3 %, below the spread of CPU time between runs.
bypass = 1 cuts the load time by a quarter but gives a wrong circuit: the
ring runs at 1264 MHz in place of 1201 MHz and vctrl climbs to 1.14 V, so
bypass must stay off in every deck that holds the transistor ring.

The prelude of the transistor run simulates 26.6 ns at tt (to the first
feedback edge after 13 ns), 74 CPU seconds at 50 steps, that the run repeats from
time zero. It is kept, because the reference is placed against that edge.

The settling deck was probed again after the detector gained its window
servo. Ten cycles from the 1 ns start took 2365 accepted and 755 rejected
points and 13288 iterations (76 CPU s without the prelude), against 2340,
712 and 12798 before, so the servo added about 1 % of the points and 4 %
of the iterations, and nothing was changed there.

Ring steps a cycle
------------------

The transistor run had been cut from 50 to 40 ring steps a cycle to save
time. Both settings were compared at tt_027C_1v80 (schematic) on the whole
transistor run, each with the reference placed by its own prelude from the
recorded settling run's end state. The two runs were made at the same time
on the same machine.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Transistor run, tt_027C_1v80
     - 40 steps
     - 50 steps
   * - accepted and rejected points
     - 15915, 642
     - 19492, 504
   * - iterations
     - 73368
     - 84518
   * - CPU s without the prelude
     - 823
     - 926
   * - count_errors, sign_errors
     - 0, 0
     - 0, 0
   * - power_mw
     - 4.909
     - 4.908
   * - start error, phase
     - -9.5 ps, -34.6 ps
     - -10.2 ps, -51.7 ps
   * - drift a cycle
     - -15.9 ps
     - -24.6 ps
   * - largest correction
     - 41.7 ps
     - 49.1 ps
   * - correction error against the 40-step run's model track
     - 16.1 %
     - 31.6 %

The prelude's feedback edge moved by 16 ps, and the run's drift by 8.7 ps a
cycle, so 40 steps do not hold the ring's frequency closely enough for the
corrections, which differ by up to 11.8 ps. The counts, signs and power are
the same. The bench went back to 50 steps, which costs the transistor run
about 11 % more CPU.
