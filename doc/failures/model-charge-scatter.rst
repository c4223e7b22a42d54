.. ===========================================================================
.. model-charge-scatter.rst      Charge fixture scatter moves the model's figures
.. ===========================================================================

Charge fixture scatter moves the model's figures
================================================

Clearing the detector's window edge flops with en (failure note on the
window edge flops set by the operating point) moved the model bench's
figures at tt_027C_1v80, although the change does not touch the pump or the
detector's pulses. The table below gives the bench before and after the
change (commits aa8f3c3 and 4555be2, schematic, ``signoff sim -j 1
--samples 0``). Each was run twice and gave the same figures both times.

=======================  ===========  ===========
Figure                   aa8f3c3      4555be2
=======================  ===========  ===========
pump_share_near          0.8294       0.896
pump_share_far           0.777        0.7444
pump_knee_ps             124.1        239.7
bw_min_mhz (N = 22)      1.662        1.783
bw_max_mhz (N = 12)      3.360        3.678
pm_min_deg (N = 12)      59.44        59.04
lock_us                  18.13        18.13
jitter_ps, estimate      9.03         8.625
=======================  ===========  ===========

The cause is the pump charge fixture's step control. The cell change moves
the time points of the 18-cycle transient, and single cycles then move by up
to 4.1 fC (the +1000 ps cycle 72.27 against 76.28 fC). The near share is
taken from the +-25 and +-50 ps cycles, which carry 2 to 7 fC, so it moved
by 8 %. Both decks of the bench's runs were run again with the run folder's
init file (each reproduced its bench run byte for byte) and then with a
200 ps maximum step, chgtol 1e-16 and trtol 1. At those settings the two
cells give the same charge in every cycle within 0.01 fC and a near share of
0.8235 and 0.8234, far share 0.779 and knee 175 ps in both (shares taken
against one fixed current). The bench's near share before the change lay
close to that reference by chance.

At ss_125C_1v71 and ff_n40C_1v89 the bench after the change read near
shares of 0.791 and 0.766, bw_min_mhz of 1.601 and 1.472, bw_max_mhz of
3.389 and 2.794, pm_min_deg of 59.24 and 56.54, lock_us of 18.77 and 18.43
and jitter estimates of 8.093 and 11.80 ps, so every binding row still holds
there. The bench was not run before the change at those corners.

The loop bench takes the same share. At tt_027C_1v80 after the change it
read pump_charge_share 0.896 and correction_error_pct 27.96 %, where the CI
run of commit b2291f2 read 0.829 and 21.10 %, and lock_error_ps 9.19,
step_error_pct 8.79 and power_mw 4.93. The loop bench was not run before
the change on commit aa8f3c3.

The model's bandwidth readings therefore carry about 8 % of numerical
scatter from this fixture, and any change to a cell in the fixture can move
them and the model's agreement with the transistor run by that much. The
tight settings cost 5 to 7 times the fixture (159 to 173 CPU s against 23 to
27 s in this pair), which the CI time does not allow (failure note on the
model bench's run time, section 7). No fix was tried here, and the fixture
is left as it was.
