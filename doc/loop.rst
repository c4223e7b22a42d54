.. ===========================================================================
.. loop.rst      Closed-loop runs and their figures
.. ===========================================================================

Closed loop
===========

1. Design
---------

The closed loop is verified at N = 24 (1200 MHz) by two runs of the loop
bench (``benches/loop.py``, bench ``loop``), which stand in CI for the whole
transistor loop, and by the whole transistor loop itself as a longer run
outside CI (``make loop-whole CORNER=...``). Each run first fits the blocks at
its corner (``model/fit.py``) and takes the band, the current code and the
lock voltage from that fit, so no tuning search runs on the transistor ring.
Every figure printed by the bench follows a line that names its run.

The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Run
     - Blocks
     - Start and length
     - Figures
   * - settling run
     - bias, pfd, cp and lpf on transistors. Ring and divider are one fitted
       model, ``feedback_fitted``. The buffer, the ring tap's wire load and
       the monitor are left out.
     - vctrl and C1 50 mV above the fitted lock voltage, feedback edge 1 ns
       late, five filter-zero time constants (86 reference cycles at
       tt_027C_1v80)
     - lock_error_ps, step_error_pct
   * - transistor run
     - every block on transistors, the monitor running
     - the settling run's final vctrl and C1 voltages, reference placed at the
       settling run's static phase, 14 reference cycles, the reference
       stepped by +200 ps at cycle 4 and by -400 ps at cycle 9
     - count_errors, sign_errors, correction_error_pct, power_mw
   * - whole loop
     - every block on transistors, the monitor running
     - as the settling run, from the transistor ring's lock voltage
     - lock_error_ps, step_error_pct and power_mw of its own configuration
       (``benches/loop_whole.toml``, bench ``whole``)

``feedback_fitted`` (``model/feedback.va``) integrates the ring's phase on the
band's fitted tuning curve and drives the divided clock itself. Its output
rises where the phase passes each multiple of N ring cycles plus the fitted
divider delay, falls four ring cycles later, and its edges last 50 ps, as
those of the fitted divider. N is read from n0 to n4. The model bounds the
time step only around its own output edges, landing a point at the start of
each edge, so no 1.2 GHz signal is left in the deck. The settling run takes
a maximum step of 1 ns and a charge tolerance (chgtol) of 3e-14, three times
the default. The monitor is held preset through the
whole settling run and takes no part in the loop, so it is left out, and
diodes take its two bias currents (``ibias_mon``, ``ibias_cmp``). The
reference buffer then drives the detector and the reference wire alone.
This moved the first ten cycles' errors by 10 ps at most and saved about a
third of the cost of each Newton iteration (see the failure note on settling
time).

The transistor run takes 50 steps a ring cycle. With 40, the drift and the
corrections of the run moved (see section 4).

The model's pump is scaled from the DC currents of the pump bench fixture to
the charge that the pump delivers into the free filter per unit of phase
error, which the fit measures at code 7 (see the failure note on the model's
pump charge).

The model (``loopmodel.run_loop``) repeats the start of the settling run and
of the whole loop, from the first error each run measured, and also runs the
opposite 1 ns start. For the transistor run it starts from the run's first
error and from the vctrl whose fitted frequency gives the run's measured
drift, with the same reference steps. Over ten cycles only the proportional
path acts, so the slow path is judged on the settling run.

2. Start
--------

A run whose first cycles slip is a fault of its start, so every run starts
from the state below (see the failure note on the start slip).

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Block
     - State at the start
   * - detector
     - pfd_en low, both flops clear. pfd_en rises 200 ps after the falling
       reference edge half a period ahead of the first rising edge.
   * - monitor
     - preset from time zero. The transistor run and the whole loop release
       it 200 ps after time zero, while the reference is high, so its first
       cycle opens on the first rising edge. The settling run leaves it out.
   * - ring and divider
     - the transistor ring is held at 0, vdd and 0 in the operating point and
       the divider starts from its operating point. ``feedback_fitted``
       starts half a feedback period ahead of its first rising edge.
   * - filter
     - vctrl and the C1 node set in the operating point.
   * - reference
     - high from time zero. A prelude of the same deck with pfd_en held low
       measures the delay of the reference buffer and stops at the first
       rising feedback edge after 13 ns. The reference is placed against
       that edge.
   * - codes
     - N = 24, the band and current code of the fit, trim code 0, hold off.

The reference reaches the chip through 50 Ohm and two kit inverters
(sky130_fd_sc_hd__inv_2) from a source with 100 ps edges, and clk_out carries
250 fF in the transistor run and the whole loop.

3. Figures
----------

The figures of the bench are defined below. Phase errors are t_fb - t_ref of
each rising reference edge against the nearest feedback edge, both at vdd / 2.

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Figure
     - Run
     - Definition
   * - lock_error_ps
     - settling
     - largest phase error over the last 20 reference cycles
   * - step_error_pct
     - settling
     - largest difference of the run's and the model's phase errors over
       every cycle, as a share of the 1 ns start error
   * - count_errors
     - transistor
     - feedback periods that do not hold exactly 24 ring cycles, plus
       reference cycles whose window (midway to each neighbouring reference
       edge) does not hold exactly one feedback edge. Ring cycles are counted
       between the ring edges that launch consecutive feedback edges, never as
       ring edges in a reference cycle, because a -400 ps step leaves 23.5
       ring periods in one reference cycle.
   * - sign_errors
     - transistor
     - cycles 50 ps or more from the run's own phase (the mean of its four
       unstepped cycles) whose net charge into the filter, C1 and C2 times
       their voltage change across the cycle's window, does not have the sign
       of the error
   * - correction_error_pct
     - transistor
     - each feedback period less the reference period and the drift (the
       mean of the four unstepped periods) is the cycle's correction. The
       figure is the largest difference of the run's and the model's
       corrections over the ten stepped cycles, as a share of the model's
       largest correction.
   * - power_mw
     - transistor
     - vdd times the mean current of avdd and dvdd over the 14 cycles, the
       reference buffer excluded

The bench also prints the start error, largest error, slipped cycles and
static error of the settling run (settling_*), the model's lock error and its
opposite start (model_*), and the start error, phase, drift and ring
frequency of the transistor run (transistor_*).

4. Results
----------

The figures below come from one run of the loop bench at each corner
(``signoff sim -j 1 --samples 0 signoff/olomark.toml loop --corner ...``),
on the schematic with estimated wire loads. Figures marked settling are from
the settling run (fitted ring and divider), transistor from the transistor
run, and model from the behavioural loop fitted at that corner. Earlier runs
of the same decks gave the same figures to the last printed digit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (limit), run
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Band, current code, fitted lock voltage
     - 41, 5, 0.830 V
     - 46, 8, 0.742 V
     - 32, 4, 0.845 V
   * - Pump charge per unit of phase error, share of DC current
     - 0.712
     - 0.814
     - 0.730
   * - lock_error_ps (at most 100), settling
     - 16.7
     - 25.0
     - 17.2
   * - step_error_pct (at most 20), settling against model
     - 21.9
     - 3.1
     - 8.5
   * - start error and largest error, settling
     - 1002 ps, -1379 ps
     - 1004 ps, -1034 ps
     - 1002 ps, -1604 ps
   * - slipped cycles, settling
     - 0
     - 0
     - 0
   * - static error, settling
     - -11.4 ps
     - -20.6 ps
     - 7.6 ps
   * - reference cycles, settling
     - 86
     - 107
     - 66
   * - lock error from the 1 ns start and from the opposite start, model
     - 10.4 ps, 12.0 ps
     - 30.8 ps, 26.7 ps
     - 58.6 ps, 57.6 ps
   * - count_errors (0), transistor
     - 0
     - 0
     - 0
   * - sign_errors (0), transistor
     - 0
     - 0
     - 0
   * - correction_error_pct, transistor against model
     - 16.1
     - 28.9
     - 17.0
   * - power_mw (at most 14, tt only), transistor
     - 4.91
     - 4.52
     - 5.46
   * - phase and drift, transistor
     - -34.6 ps, -15.9 ps a cycle
     - -34.8 ps, -9.7 ps a cycle
     - -36.5 ps, -26.5 ps a cycle

The transistor figures above were made with 40 ring steps a cycle. The
bench now takes 50, which leaves the settling run unchanged. The tt
transistor deck that the bench now writes was run on its own (schematic,
with its own 50-step prelude). It gave count_errors 0, sign_errors 0,
power_mw 4.908, a start error of -10.2 ps, a phase of -51.7 ps and a drift
of -24.6 ps a cycle, and its corrections differ from those of the 40-step
run by up to 11.8 ps. Against the model track of the 40-step run its
correction error is 31.6 %, and the model started from the 50-step run's
own drift has not been run.

The CI run of commit e977200 (``bash .ci/run`` on a clean clone, CPU time
document) is the first run of the bench with 50 steps at the three corners.
It gave the settling figures above unchanged, count_errors and sign_errors
0, correction_error_pct 17.25, 31.28 and 9.634, power_mw 4.908, 4.514 and
5.452, and a transistor phase and drift of -51.7 ps and -24.6 ps a cycle,
-54.2 ps and -20.8 ps, and -60.4 ps and -39.6 ps at tt, ss and ff, in
1585, 1540 and 1717 CPU seconds.

The lock transient of the tt run is plotted in ``doc/lock.png`` by
``benches/plot_lock.py``. lock_transistors, loop_count and loop_sign are met
at the three corners. model_agreement is met at ss and ff and missed at tt,
where the model's pump, scaled by its charge share at code 7, corrects too
slowly (see the failure note on the model's pump charge).

5. Whole transistor loop
------------------------

The whole loop runs every block on transistors from the same start as the
settling run, and the model repeats that start. The figures below are from
one development run of ``make loop-whole`` at tt_027C_1v80 on the schematic,
made before the pump model was fitted to the charge into the filter and
before the latest changes to the ring and pump cells, so its difference from
the model was taken against the pump's DC currents. The whole loop has not
been run at ss_125C_1v71 and ff_n40C_1v89. A run takes about an hour of CPU
at each corner, and those runs are not made yet.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, whole loop
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - lock error
     - 52.4 ps
     - not run
     - not run
   * - start error and largest error
     - 1001 ps, -1503 ps
     - not run
     - not run
   * - slipped cycles
     - 0
     - not run
     - not run
   * - largest difference from the model (DC pump), share of the step
     - 38.2 %
     - not run
     - not run
   * - power at 1200 MHz
     - 3.30 mW
     - not run
     - not run

6. CPU time
----------

The bench prints the CPU time of each part. The table below gives the CPU
seconds of the runs in section 4, made three at once under
``signoff/olomark.toml`` while two to four other simulations shared the
machine.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - fit, with the pump charge fixture
     - 110
     - 87
     - 157
   * - settling run with its prelude
     - 553
     - 646
     - 545
   * - transistor run with its prelude
     - 734
     - 642
     - 877
   * - loop bench in all
     - 1398
     - 1378
     - 1581
   * - wall time of the signoff run
     - 1404
     - 1383
     - 1586

These runs took 40 ring steps a cycle in the transistor run. The 50 that
the bench now takes cost that run about 11 % more at tt (see the failure
note on settling time), and the bench has not been timed at the corners
with them. Every run above finished inside the 30 minutes of its
configuration. The same
decks took 1600, 1648 and 1810 CPU seconds with about eight simulations on
the machine, and the tt and ff runs then reached the 30-minute limit on wall
time. The cost of the transistor run is set by its step bound (about 4.5
Newton iterations on the 7131-equation matrix at each 20.8 ps step), and
the cost of the settling run by the detector's own switching. Solver options
that cut either run without moving its figures were not found (see the
failure note on settling time).

7. Open items
-------------

The loop bench took 26 to 29 CPU minutes a corner with 50 ring steps in the
CI run, against the 15 minutes of its share of the CI time and the 30
minutes of a run, so its configuration allows 40 minutes.
model_agreement is missed at tt_027C_1v80, and the pump's charge share that
the model now takes lowers the model bench's least crossover at tt and ff
under the specification's 1.2 MHz and raises its jitter estimate at ff over
12 ps. The whole loop at ss_125C_1v71 and ff_n40C_1v89
is not run. Each of these is listed in ``signoff/pending``.
