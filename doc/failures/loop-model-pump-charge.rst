Model corrects faster than the transistor pump
==============================================

The settling run at tt_027C_1v80 (loop bench, schematic with the fitted ring
and divider) and the model from the same 1 ns start differ by up to 280 ps
at 0.38 us, so step_error_pct is 28.0 against the specification's 20 %. The
transistor loop pulls in more slowly, reaches -1376 ps against the model's
-1174 ps, and then returns later. The transistor run at the same corner shows
the same thing cycle by cycle: its first correction after each reference
step is 33 ps against the model's 42 ps and -8 ps against -28 ps.

The pump model takes the current of each code from DC sweeps. A scratch deck
of the bias, detector, pump and filter at code 5 with vctrl near 0.823 V
gave, for feedback edges 250 ps late and early, net charges whose difference
is 49.6 fC/ns of phase error when vctrl is held by a source, close to the
fitted 52.4 uA, but 40 fC/ns when the filter is free. The charge measured from
the filter voltages and the current through a series probe agreed within
7 %. The pump in its filter therefore delivers about 80 % of its DC current
per unit of phase error, and the model's loop gain is about a quarter high.

The model's pump now takes its current from a third fixture of the fit
(``fit_pump_charge`` in ``model/fit.py``). Bias, detector, pump and the free
filter run three reference cycles at the nominal code 7 with the feedback
edge 0, +250 and -250 ps from the reference, and the charge into C1 and C2
over the last two cycles gives the charge per second of phase error. Its
share of the DC current scales every code bit of the pump model.

Two runs of the loop bench were made with it at each corner (schematic,
maximum step 1 ns, chgtol 3e-14, monitor left out). The first ran on the
pump cell as it stood before its trim DAC was rebuilt from equal units, with
50 ring steps a cycle in the transistor run. The second ran on the rebuilt
pump cell and the present bench. Their figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, run
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - share of the DC current at code 7, first run
     - 0.806
     - 0.758
     - 0.754
   * - step_error_pct (at most 20), first run
     - 2.5
     - 7.8
     - 4.0
   * - share of the DC current at code 7, second run
     - 0.712
     - 0.814
     - 0.730
   * - step_error_pct (at most 20), second run
     - 21.9
     - 3.1
     - 8.5
   * - largest error of the settling run, first and second run
     - -1381 and -1379 ps
     - -1040 and -1034 ps
     - -1615 and -1604 ps

At tt the share fell from 0.806 to 0.712 with the rebuilt pump while the
settling run hardly moved, so the model now corrects too slowly there. The
charges of the two measured cycles were +17.2 and -12.1 fC in the first run
and +13.3 and -12.7 fC in the second. One cycle of each sign, taken right
after the detector is enabled, does not hold the loop's gain closely enough.
A longer run of the same fixture at tt_027C_1v80 (second run's cells, six
measured cycles) gave +13.3, -12.7, +13.1 and -14.3 fC at +250, -250, +250
and -250 ps, and +6.0 and -7.2 fC at +100 and -100 ps. The charge is not
linear in the error: the slope is about 0.71 to 0.74 of the DC current over
+-250 ps and about 0.90 over +-100 ps, and a cycle depends on the one before.
The row stays listed in signoff/pending. The next step is to fit the pump's
charge as a function of the phase error over several cycles of each sign, at
the code that the loop uses, and to take the loop gain for the bandwidth
readings from its slope near zero error.

The share lowers the model's loop gain as well. The model bench at
tt_027C_1v80 (second run's cells) read a least crossover of 1.104 MHz at
N = 20, under the specification's 1.2 MHz, where it read 1.545 MHz with the
DC current. The Icp code of each N does not yet make up for the share, and
bandwidth_low is listed in signoff/pending with this figure.

The model bench at the three corners on the same cells (commit ac6ab4d,
schematic, and again in the CI run of commit e977200) read least crossovers
of 1.104, 1.286 and 1.173 MHz at tt, ss and ff, so the row is missed at tt
and ff. The lower crossover at ff_n40C_1v89 passes more of the ring's own
flicker, and the jitter estimate there rose from 11.48 to 14.12 ps, over the
12 ps row, which is listed as well. Raising the nominal pump code would
restore both, but the greatest closed-loop bandwidth at ss_125C_1v71 (2.703
MHz with the share, 3.44 MHz with the DC current) bounds that step, so the
code is to be chosen once the share is fitted from its small-signal slope.

The fixture now measures the charge as a curve. Each sign runs up from a cycle
at zero through errors of 25 ps to 1.5 ns, so that every cycle follows one of
its own sign and a similar size, and the curve
Q(e) = q0 + I (s_far e + (s_near - s_far) t tanh(e / t)) is fitted to the 16
cycles away from zero. The model's pump delivers the same curve through a
state that holds the excess time of each pulse, and the loop gain readings
take s_near. At code 7 the fits read s_near 0.806 to 0.827 and s_far 0.762
to 0.769 at tt_027C_1v80 (three runs at different step controls), 0.742 and
0.697 at ss_125C_1v71, and 0.821 and 0.741 at ff_n40C_1v89. The curve replaced
the single pair of cycles as the third attempt at the agreement row, whose
step_error_pct with it comes from the loop bench and is not yet measured.

The fixture runs the whole cp for 18 cycles and costs 106 to 132 CPU seconds
at tt_027C_1v80 and 261 s at ff_n40C_1v89, where its transient takes about 11
Newton iterations a time point against 5 at tt. Fewer cycles did not hold
the fit (section 3 of the model document).
