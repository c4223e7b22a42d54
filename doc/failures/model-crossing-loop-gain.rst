.. ===========================================================================
.. model-crossing-loop-gain.rst      Loop gain rows missed at the crossings
.. ===========================================================================

Loop gain rows missed at the crossings
======================================

With the self-cascoded pump and the fit's fixtures driven as the loop drives
them, the model and loop benches miss four rows at the crossings. Every run
below is a ``signoff sim -j 1 --samples 0`` run on commit b9ddb4c, on the
schematic with estimated wire loads, with the devices and passives of
ss_125C_1v71 at -40 C and 1.71 V (ss_n40C_1v71) or of ff_n40C_1v89 at 125 C
and 1.71 V (ff_125C_1v71). The misses are listed below.

======================  ==============  ==============  ===========
Row, figure             ss_n40C_1v71    ff_125C_1v71    Limit
======================  ==============  ==============  ===========
bandwidth_high          4.495 MHz       2.338 MHz       at most 4
jitter, estimate        6.153 ps        13.21 ps        at most 12
model_agreement_ring    22.1 %          53.26 %         at most 20
======================  ==============  ==============  ===========

Bandwidth at the slow, cold crossing
------------------------------------

At N = 18 the search picks band 47, which locks at 0.996 V with 413 MHz/V.
The gain count reads 30 there, and 9 x 15 / 30 lies exactly on the rounding
point, so the logic sets code 5. N = 17 in the same band reads 32 counts and
gets code 4, with 407 MHz/V at 0.874 V and a closed loop of 3.65 MHz. With
code 5 and the fitted near share of 1.093 the closed loop of N = 18 reaches
4.495 MHz. N = 21 is over the row as well (band 48 at 0.733 V, 396 MHz/V, 23
counts, code 6, 4.431 MHz).

Jitter at the fast, hot crossing
--------------------------------

At N = 24 the search picks band 31, which locks at 0.669 V with 344 MHz/V.
The gain count reads 20 and sets code 7, and with the near share of 0.6335
the crossover is 1.447 MHz. The ring gives 13.09 ps of the 13.21 ps (thermal
7.81 ps, flicker 7.69 ps, bias chain 7.17 ps), so the miss is the ring's
noise at 125 C passed by a narrow loop. On commit 4555be2 the same crossing
read 9.786 ps with code 8 and a near share of 0.947.

Charge fixture
--------------

The near share multiplies Icp in every loop of the model and in the loop
bench. It is fitted to the pump charge fixture's cycles, and the cycles of
+-25 and +-50 ps carry only 0 to 8 fC, which the fixture's step control moves
by several fC (failure note on the charge fixture's scatter). At
ss_n40C_1v71 the +21 and -21 ps cycles both read about +7 fC. Copies of the
bench's own charge decks were run alone in ngspice with the run folder's
init file, a 200 ps maximum step, chgtol 1e-16 and trtol 1, and fitted with
the bench's own curve against the same DC current. The shares are listed
below.

=============  ===============  ===============  ===============  ===============
Share          ss_n40C_1v71     ss_n40C_1v71     ff_125C_1v71     ff_125C_1v71
               bench            tight step       bench            tight step
=============  ===============  ===============  ===============  ===============
share_near     1.093            0.9947           0.6335           0.7447
share_far      0.8471           0.931            0.8071           0.7884
knee           596 ps           229 ps           24.6 ps          1500 ps
residual       3.30 fC          0.38 fC          2.29 fC          0.83 fC
CPU seconds    32 (fixture)     173              24 (fixture)     165
=============  ===============  ===============  ===============  ===============

The tight-step shares were put into the bench's own loop table, with Icp
scaled by the ratio of the shares and every other value as fitted. At
ss_n40C_1v71 bw_max_mhz becomes 4.032 MHz at N = 18, still over the row. At
ff_125C_1v71 the bench's spectra by source, reshaped with the new loop gain,
give a jitter estimate of 12.09 ps, still over the row, and the bandwidth
runs from 1.452 to 2.757 MHz. Neither miss is therefore the fixture's
scatter alone. At ss_n40C_1v71 it is the code step at N = 18 on a
fast band, and at ff_125C_1v71 the ring's noise with the gain that code 7
gives.

Model against the transistor run
--------------------------------

The loop bench takes the same near share as the model (1.093 and 0.6335).
At ss_n40C_1v71 the model corrects more than the transistor run after the
+200 ps step (48.8 ps against 35.7 ps in the first stepped cycle), which
fits a share that is too high. At ff_125C_1v71 the run's corrections lie
7.9 to 27.8 ps below the model's in every stepped cycle, in both step
directions, and the gap grows through the -400 ps step. The two runs leave
their unstepped cycles with drifts of +10.73 and -10.27 ps a cycle, and in
the +200 ps step the gap is close to that difference. Which run's drift
does not hold through the stepped cycles was not traced.

Attempts
--------

No cell, model or bench was changed, so no fix has been tried. The probes
above trace the cause only. The rows stay open until the gain count's code
step, the ring's noise at 125 C and the fixture's scatter are dealt with in
their own blocks.
