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

Second round of cuts
--------------------

The loop bench still took 1604, 1558 and 1736 CPU seconds at tt, ss and ff in
a whole CI run, against about 900 a corner. A run of the bench at
tt_027C_1v80 beside five to eight other simulations took 1716 CPU seconds
(fit 90, settling run 600, transistor run with its prelude 1023) and 1817 s
of wall time. Short pieces of its decks were profiled with ``rusage all``,
one at a time on the same loaded machine, so the counts below are exact and
the seconds are only a guide.

In the settling deck, 58 % of the accepted points lie within 1.5 ns before
and 2.5 ns after a rising reference or feedback edge (detector flops, pump
pulse, the six window ramps and their trip inverters), 28 % around the
falling reference edge (result flops, replica ramp and servo, ramp restore)
and 9 % at the model's falling edge. The transistor run takes one point for
each step of its ring bound and 2 % more, so neither the monitor nor the
detector sets its steps, and 4.2 Newton iterations at each point. Each netlist
load costs 18 to 23 s of subcircuit and parameter expansion for the settling
deck and 62 to 68 s for the transistor deck, and every prelude paid it again.

The settling deck trials, 300 ns from the 1 ns start (14 cycles), are listed
below. The move is the largest change of any cycle's phase error.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 14 12 14

   * - Settling deck, 300 ns
     - accepted points
     - rejected
     - iterations
     - load s
     - move
   * - tt, as run (trap, chgtol 3e-14)
     - 3088
     - 971
     - 17400
     - 81.5
     - reference
   * - tt, gear
     - 4064
     - 1366
     - 21786
     - 92.6
     - 8.5 ps
   * - tt, itl4 40
     - 3088
     - 971
     - 17400
     - 70.9
     - 0
   * - tt, trtol 20 (and trtol 1 over 100 ns)
     - 3088
     - 971
     - 17400
     - 72.9
     - 0
   * - tt, reltol 2e-3
     - 2510
     - 600
     - 13889
     - 51.2
     - 3.0 ps
   * - tt, reltol 3e-3
     - 2266
     - 501
     - 12678
     - 54.3
     - 46.9 ps
   * - ss, as run
     - 2938
     - 942
     - 15984
     - 77.4
     - reference
   * - ss, reltol 2e-3
     - 2410
     - 600
     - 12950
     - 59.3
     - 9.3 ps
   * - ff, as run
     - 3297
     - 1012
     - 23480
     - 129.9
     - reference
   * - ff, reltol 2e-3
     - 2834
     - 738
     - 25617
     - 120.5
     - 3.8 ps

The ss and ff decks are those of the CI run of commit e977200. Gear takes
more points than trap. trtol and itl4 left every count unchanged, so neither
the truncation test that trtol scales nor a Newton failure sets these steps,
while a small RC deck with one kit transistor does respond to trtol. reltol
at twice the default cuts the iterations by a fifth at tt and ss and adds
9 % at ff, where it still saves a sixth of the points. Three times the
default moves the errors by 47 ps.

The transistor deck was run over 100 ns at tt. As run it took 6145 accepted
and 167 rejected points and 26603 iterations. With reltol 2e-3 it took 6079,
0 and 25524, 4 % fewer, but the feedback and ring edges had moved by 5 ps
after 100 ns and the move was still growing, so the transistor run keeps
the default.

The following were kept or left as stated.

* The prelude and its run now share one ngspice session. The prelude runs
  to its feedback edge, the reference and pfd_en sources are altered, and
  the run starts again from time zero, so each netlist loads once. Over the
  first 100 ns of the settling run this reproduced the separate decks'
  phase errors to 0.08 ps. A run without reference steps takes a pulse
  source, because ngspice dropped an alter command of about 8000 characters
  without an error.
* The settling run takes reltol = 2e-3.
* The settling run stays at five filter-zero time constants (86 cycles at
  tt), which the run must last at least, and lock_error_ps reads the last
  20 of them.
* Every fit fixture feeds the model that step_error_pct and
  correction_error_pct are taken against, so none is left out.
* The transistor run keeps 50 ring steps a cycle and its 14 cycles.
* Including only the reference buffer's inverter in place of the whole
  standard cell library would save 0.4 s a deck, so the library stays.

Two whole runs of the bench at tt, on the same cells, band, current code
and feedback model, compare the bench before and after these changes. The
settling run fell from 600 to 489 CPU seconds. The transistor run took
1023 and 1049 s, a difference inside the spread between runs, although it
no longer loads its netlist twice. With the fit's longer pump charge
fixture (90 to 183 s) the bench took 1716 and 1724 CPU seconds. The
figures these changes moved are listed in the results of the closed-loop
document. Three runs at once, at a machine load of 9 to 12, each reached
the bench's 40-minute limit in its transistor run, and three more at a
load of 7 to 9 took 1419, 1355 and 1727 CPU seconds at tt, ss and ff.

The bench therefore remains 1.5 to 1.9 times its CPU share. The transistor
run alone, 14 reference cycles at 50 ring steps a cycle on the whole chip,
took 770 to 920 s of the 900 s aimed at for the whole bench.

Third round of cuts
-------------------

In the CI run of commit db590ec the bench took 1468, 1412 and 1867 CPU
seconds at tt, ss and ff. The fit took 90 to 294 s of it (the pump charge
fixture alone 90 to 233 s), the settling run about 490 s at tt and the
transistor run with its prelude about 900 s. The transistor run's prelude
ran 26.6 ns at tt to the first feedback edge after 13 ns, and the run then
simulated the same 26.6 ns again from time zero.

The trials below were made on the decks of the loop bench at
tt_027C_1v80 (schematic), with the fit of the current cells (band 41,
current code 6) and the settled state of the CI run. Counts come from
``rusage all`` at the end of each session and cover its prelude and run.
Runs compared in pairs were made side by side, one thread each, with five
to eight other simulations on the machine.

The transistor run was first continued from its prelude in place of
starting again. The prelude stopped at the first feedback edge after 2 ns
(6.6 ns at tt), ran on for 5 ns, predicted the next feedback edge from the
ring's periods, and the reference, pfd_en and monitor preset were then
altered and the same transient resumed. ngspice sets no breakpoint at the
corners of a source altered during a transient. In a small RC deck the
altered corners were stepped over, and through two kit inverters the
falling edge's delay moved by 0.6 ps. The reference edges of the run were
therefore taken at the run's own steps. The results are listed
below, with both runs made without signoff's start-up file.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Transistor run, tt_027C_1v80
     - restarted, as run
     - continued
   * - accepted and rejected points
     - 21694, 555
     - 19826, 523
   * - iterations
     - 91699
     - 84043
   * - CPU s with the prelude
     - 870
     - 850
   * - start error, phase, drift
     - -3.92 ps, -48.58 ps, -25.51 ps
     - -4.87 ps, -48.27 ps, -25.07 ps
   * - correction_error_pct
     - 17.52
     - 15.98

The continued run saved 8.6 % of the points, but its phase errors moved by
up to 2.9 ps and its corrections by up to 1.4 ps, and its monitor was
released at a different time. It was not kept.

The prelude was then shortened, and the run still started again from time
zero. The prelude with the transistor ring stops at its first feedback
edge after 2 ns. If that edge comes before 13 ns, the prelude runs on for
5 ns, and the first edge after 13 ns is predicted 24 ring periods later.
The ring's periods alternate between about 829.5 and 835.0 ps at tt with
the load of the divider's first stage, so whole pairs are averaged. The
prediction missed the edge by 0.33 ps at tt (against the old prelude's
measured edge) and by 0.92 ps at ff (against the run's own edge). At ss
the first edge after 2 ns already lies after 13 ns (15.2 ns), so nothing
changes there. The prelude fell from 26.6 to 11.6 ns at tt and from 23.2
to 8.2 ns at ff.

Last, the run was again continued from the shortened prelude's pause, and
the probe reference was given idle corners (level points) every
nanosecond from 2.5 to 20 ns. ngspice arms a source's next breakpoint only
when a run passes the last one, so the altered reference then takes its
breakpoints from the next idle corner on. In a check at ff every corner of
the altered reference was landed on exactly. The monitor is held preset in
the prelude and released 200 ps after the pause, while the reference is
high, so its first cycle still opens on the first rising edge.

The three settings were compared on one tree state with signoff's start-up
file, where the old setting reproduced the CI run's transistor figures.
The first two ran side by side and the third a little later, so its CPU
seconds are a guide only. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Transistor run, tt_027C_1v80
     - prelude to the edge, run from zero
     - shortened prelude, run from zero
     - shortened prelude, run goes on
   * - simulated before the first reference edge
     - 53.2 ns
     - 38.2 ns
     - 26.6 ns
   * - accepted and rejected points
     - 21692, 549
     - 20751, 531
     - 20046, 506
   * - iterations
     - 91653
     - 87694
     - 84726
   * - CPU s with the prelude
     - 825
     - 786
     - 813
   * - count_errors, sign_errors, power_mw
     - 0, 0, 4.927
     - 0, 0, 4.927
     - 0, 0, 4.927
   * - start error, phase, drift
     - -3.82 ps, -46.70 ps, -24.54 ps
     - -4.04 ps, -46.84 ps, -24.48 ps
     - -3.53 ps, -46.48 ps, -24.59 ps
   * - correction_error_pct
     - 20.84
     - 20.76
     - 20.82

Against the old setting the phase errors moved by 0.21 and 0.29 ps at most
and the corrections by 0.14 and 0.06 ps, and the reference periods were
the same to 0.04 ps in the last setting. The run that goes on from the
pause is kept. It saves 7.6 % of the transistor run's points and
iterations at tt. At ff its prelude stops at 3.2 ns, and at ss, where the
first edge after 2 ns comes at 15.2 ns, the run starts again from time zero
against that edge, as before.

The settling deck was run over 300 ns from the 1 ns start (14 cycles) at
tt with signoff's start-up file, where it gave the CI run's phase errors to
the printed digit. In the CI run's whole settling runs at tt and ff, each
reference cycle takes 150 to 170 accepted points from the first cycle to
the last, so the run's cost follows its cycle count. In the last 40 cycles
42 to 44 % of the points lie within 1.5 ns before and 2.5 ns after a rising
edge, 26 to 28 % around the falling reference edge and 22 to 24 % around
the falling edge of ``feedback_fitted``. Two changes to that falling edge
were tried, with the results below. The move is the largest change of any
cycle's phase error.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Settling deck, 300 ns
     - accepted points
     - rejected
     - iterations
     - move
   * - as run (fall 4 ring cycles after the rise, 50 ps)
     - 3510
     - 657
     - 15728
     - reference
   * - fall 12 ring cycles after the rise, with the reference's fall
     - 3750
     - 754
     - 16447
     - 6.1 ps
   * - fall over 400 ps
     - 3265
     - 619
     - 14901
     - 3.0 ps

A fall that meets the falling reference edge added points. A 400 ps fall
saved 5 % of the iterations, but it moved the errors by 3.0 ps and no
longer follows the fitted divider's output, so neither was kept. The
settling run lasts the least whole number of reference cycles that covers
five filter-zero time constants (87 at tt), and the 20 read cycles lie
inside it, so it cannot end sooner. Predicting its prelude's edge as above
would save about 15 ns of 1.8 us, under 1 %, and was not made.

The loop's fit was then tried with fewer pump charge cycles. The cycles
were run from the fit's own deck functions and compared on the CI run's
settling and transistor tracks at tt, so only the model moved. The
results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 19 19

   * - Pump charge fixture, tt_027C_1v80
     - CPU s
     - pump_charge_share
     - step_error_pct
     - correction_error_pct
   * - 18 cycles, as run
     - 68
     - 0.829
     - 7.41
     - 20.86
   * - 12 cycles (25, 100, 400, 1000 and 1500 ps each way)
     - 42
     - 0.842
     - 9.63
     - 22.46
   * - 10 cycles (50, 200, 700 and 1500 ps each way)
     - 34
     - 0.881
     - 8.28
     - 24.89

Both moved the model comparisons by 0.9 to 4.0 points. At ff the 12-cycle
fixture took 121 s in place of 192 s, but the fitted share fell from 0.757
to 0.674 and the curve's knee moved from 1500 to 24 ps, which moved
correction_error_pct from 14.87 to 12.25 and step_error_pct from 4.05 to
3.66. The loop therefore keeps the fit's own fixture. The ring fixture
already runs the band search for N = 24 alone and measures the one band it
picks (13 s at tt).

Three runs of the bench at once at commit 42f5f7c, with little else on
the machine, took 1233, 1272 and 1510 CPU seconds at tt, ss and ff (fit
130, 117 and 242, settling run 344, 447 and 436, transistor run with its
prelude 756, 705 and 829), against 1468, 1412 and 1867 in the loaded CI
run of commit db590ec. The light load accounts for most of that
difference. The bench therefore remains about 1.4 to 1.7 times its share
of 900 s a corner. The transistor run, 14 reference cycles at 50 ring
steps a cycle on the whole chip from a first reference edge at 26.6 ns
(tt), and the settling run, 150 to 170 points a reference cycle over five
filter-zero time constants, are now at the least that the bench's start
and step rules allow.
