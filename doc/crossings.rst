.. ===========================================================================
.. crossings.rst      Block benches at the crossings of the ranges
.. ===========================================================================

Crossings
=========

1. Corners
----------

The sign-off corners pair slow devices with high temperature and fast devices
with low temperature. Each block's shortest bench was also run once, outside
CI, at the crossings that the specification's ranges allow. The corners are
listed below. Every run is on the schematic with estimated wire loads.

===================  =======  =======  ======  ===============
Corner               Devices  Supply   Temp.   Resistors and
                                                capacitors
===================  =======  =======  ======  ===============
ss_n40C_1v71         ss       1.71 V   -40 C   high
ff_125C_1v71         ff       1.71 V   125 C   low
tt_027C_1v80_rchi    tt       1.80 V   27 C    high
tt_027C_1v80_rclo    tt       1.80 V   27 C    low
fs_027C_1v80         fs       1.80 V   27 C    typical
sf_027C_1v80         sf       1.80 V   27 C    typical
===================  =======  =======  ======  ===============

The skewed corners fs and sf were run on the pump and pfd benches only, where
the pump's up and down currents part. Each run used a private configuration
that holds these corners and the project's benches unchanged, with
``signoff sim -j 1 --samples 0``.

2. Results
----------

The table gives each block's figures at the crossings against the rows of
the sign-off configuration. A figure outside its row is marked "missed".

====================  ================  ================  ============  ============
Bench, figure         ss_n40C_1v71      ff_125C_1v71      tt, RC high   tt, RC low
====================  ================  ================  ============  ============
tuning, fmin          239.7 MHz         513.2 MHz         324.8 MHz     473.5 MHz
tuning, fmax          1599 MHz          2496 MHz          2190 MHz      2386 MHz
tuning, overlap       13.2 %, missed    49.7 %            31.0 %        46.4 %
tuning, order         0                 1, missed         0             0
divider, counts       2 errors, missed  0                 0             0
pfd, fine window      86.25 ps          78.75, 81.25 ps   81.25 ps      81.25, 83.75
pfd, coarse window    450 ps            410, 430 ps       430 ps        430 ps
pump, match, code 9   3.43 %            5.23 %, missed    3.33 %        2.58 %
pump, match, code 3   2.99 %            5.61 %, missed    3.82 %        3.07 %
pump, match, code 15  3.63 %            4.84 %            3.18 %        2.44 %
pump, hold span       186.6 mV          186.6 mV          197.1 mV      196.4 mV
pump, hold settle     1005 ns, missed   435 ns            789 ns        452 ns
pump, trim            monotonic         monotonic         monotonic     monotonic
timemon, error        4.50 ps           3.50 ps           0.25 ps       1.50 ps
timemon, flags        0                 0                 0             0
====================  ================  ================  ============  ============

The pump's match is given at the nominal code 9 and at codes 3 and 15, the
lowest and highest that the band search sets. At fs_027C_1v80 and
sf_027C_1v80 it is 3.74, 4.53 and 3.64 % and 2.62, 2.73 and 2.88 %, the trim
is monotonic, and the fine window is 86.25 ps and 76.25 to 78.75 ps with a
coarse window of 430 ps (pump and pfd benches). The timemon figures are from
the monitor reading document, section 7. The pump runs were made on the cells
of commit 41e2ae4 with the pump bench of commit 1f1ebb1 and took 21 to 71 CPU
seconds. The pfd runs on the cells of commits 31fdc02 and 41e2ae4 took 290 to
350 CPU seconds, and the tuning and divider runs on the cells of commit
02acc31 took 196 to 359 and 150 to 182 CPU seconds. The stream bench
(timemon_stream) and the system benches (detector, model and loop) were not
run at the crossings.

3. Pump figures
---------------

The pump bench prints the figures below at the six crossings (private
crossing configuration, schematic, one run a corner). The bench's
intermediate measures (vmid_end, vup_held and the like) are left out. The
same configuration at the three sign-off corners gives a match of 2.98, 3.48
and 2.84 % at tt_027C_1v80, 2.46, 3.12 and 2.31 % at ss_125C_1v71 and 3.28,
4.17 and 3.38 % at ff_n40C_1v89 at codes 9, 3 and 15.

=====================  ========  ========  ========  ========  ========  ========
Figure                 ss_n40C   ff_125C   tt, RC    tt, RC    fs_027C   sf_027C
                       _1v71     _1v71     high      low       _1v80     _1v80
=====================  ========  ========  ========  ========  ========  ========
mismatch_pct           3.43      5.23      3.33      2.58      3.74      2.62
mismatch_code3_pct     2.99      5.61      3.82      3.07      4.53      2.73
mismatch_code15_pct    3.63      4.84      3.18      2.44      3.64      2.88
icp_ua                 79.9      97.8      83.5      109.5     95.8      92.8
trim_unit_na           12.56     17.28     13.95     18.11     14.71     16.64
trim_zero_na           -2.97     0.82      -0.78     -1.25     -0.30     -1.98
trim_bit0_u            1.0003    1.0009    1.0002    1.0001    1.0001    1.0003
trim_bit1_u            2.0004    2.0009    2.0002    2.0002    2.0001    2.0004
trim_bit2_u            4.0006    4.0008    4.0003    4.0002    4.0001    4.0005
trim_bit3_u            8.0008    8.0006    8.0004    8.0003    8.0002    8.0008
trim_bit4_u            16.001    16        16        16        16        16.001
trim_bit5_u            32        31.999    32        32        32        32
trim_bit6_u            63.997    63.997    63.999    63.998    63.999    63.997
trim_zero_u            0.237     0.048     0.056     0.069     0.020     0.119
trim_weight_error_u    0.0031    0.0030    0.0014    0.0015    0.0008    0.0030
trim_monotonic_errors  0         0         0         0         0         0
spe_ps                 6.57      -6.92     -0.86     0.41      -2.56     2.05
hold_mid_mv            -7.06     -0.62     -7.86     -4.50     -0.15     0.32
hold_up_mv             88.4      107.5     102.0     100.4     114.8     88.8
hold_down_mv           98.4      79.1      95.3      96.0      82.1      108.1
hold_span_mv           186.6     186.6     197.1     196.4     196.9     196.9
hold_settle_ns         1004.8    435.3     788.7     451.5     575.7     639.2
CPU seconds            71        21        37        43        57        67
=====================  ========  ========  ========  ========  ========  ========

4. Misses
---------

Four items miss at the crossings, and each is listed in ``signoff/pending``
under the key given below.

* The band 47 to 48 boundary of the ring (``ring_crossing_boundary``). At
  ss_n40C_1v71 bands 47 and 48 overlap by 13.2 % against 20 %, and at
  ff_125C_1v71 band 48 runs below band 47. The range step and the MOS bank
  ratio move in opposite directions with temperature (failure note on the top
  range at the crossings). The band plan is to be sized again on the
  extracted ring.
* The divider at 2400 MHz at ss_n40C_1v71 (``divider_crossing_2400``). N = 23
  and 15 count N + 1 at 2400 MHz, while every ratio counts right at N x
  50 MHz and at up to 2200 MHz, and the ring reaches 1599 MHz there (failure
  note on the slow cold window).
* The pump's match at ff_125C_1v71 (``crossing_pump_match``), 5.23 % at
  code 9 and 5.61 % at code 3 against 5 %. The mirrors copy their references
  at drain voltages that follow the lvt diode's source-gate voltage, and a
  self-cascode on every mirror device brings the worst of the nine corners to
  2.96 % on a copy of the cell (failure note on the pump match lost at fast,
  hot and low supply). The fix is not yet in the cell.
* The hold settling at ss_n40C_1v71 (``crossing_hold_settle``), 1004.8 ns
  against 1000 ns. With vmid held by an ideal source in a probe deck the same
  step settles in 525.9 ns, so about half of the time is the mid-rail
  buffer's recovery.

5. System benches
-----------------

The pfd, model and loop benches were run once at both crossings after the
detector's window edge flops were made to clear while en is low. Before
that change the model and loop benches stopped in the fit's detector fixture
at both crossings (failure note on the window edge flops set by the
operating point). Every run below is on commit 4555be2, on the schematic
with estimated wire loads, one run at a time with ``signoff sim -j 1
--samples 0`` on the devices and passives of ss_125C_1v71 with ``--at
temp=-40 --at vdd=1.71`` and of ff_n40C_1v89 with ``--at temp=125 --at
vdd=1.71``. The detector bench and the stream bench were not run at the
crossings.

The pfd bench gives the windows below. Both rows hold at both crossings.

==================  ==============  ==============
Figure              ss_n40C_1v71    ff_125C_1v71
==================  ==============  ==============
fine_window_ps      86.25, 86.25    78.75, 83.75
coarse_window_ps    450, 450        430, 410
min_pulse_ps        367.3           278.0
CPU seconds         54              48
==================  ==============  ==============

The model bench gives the figures below, from the behavioural loop fitted at
the crossing. The ratio that sets each figure is given in parentheses.

=================================  ===================  ===================
Figure (limit)                     ss_n40C_1v71         ff_125C_1v71
=================================  ===================  ===================
bw_min_mhz (at least 1.2)          1.825 (16)           0.7231 (17), missed
bw_max_mhz (at most 4)             4.064 (18), missed   4.239 (24), missed
pm_min_deg (at least 45)           58.37 (18)           46.48 (17)
lock_us (at most 30)               18.35 (12)           18.49 (12)
jitter_ps (at most 12), estimate   6.229                9.786
pump_share_near                    0.942                0.947
CPU seconds                        735                  192
=================================  ===================  ===================

At ff_125C_1v71 the search picks band 17 for N = 17, which locks at 0.630 V
where its gain is 67.2 MHz/V, against 201 to 348 MHz/V in the other picked
bands. The gain count reads 20 and sets code 7, so the crossover is
0.723 MHz with 46.5 deg of margin. At N = 24, band 31 runs at 348 MHz/V with
code 8 and the closed loop reaches 4.239 MHz. At ss_n40C_1v71, band 47 locks
N = 18 at 1.004 V with 425 MHz/V, while it gives N = 17 389 MHz/V at
0.876 V, and the gain count of 29 sets code 5, so the closed loop reaches
4.064 MHz. That figure is 1.6 % over the row, within the 8 % that the pump
charge fixture's scatter can move it (failure note on the charge fixture's
scatter). All three misses follow each band's gain across the control
window, which the ring is to hold (the design review, section 5, T12).

The loop bench gives the figures below. Settling marks the settling run
(fitted ring and divider, the other blocks on transistors), transistor the
transistor run (every block on transistors) and model the behavioural loop
fitted at the crossing. correction_error_pct compares the transistor run
with the model. The loop runs at trim code 0.

=========================================  ===================  ===================
Figure (limit), run                        ss_n40C_1v71         ff_125C_1v71
=========================================  ===================  ===================
Band, current code, fitted lock voltage    53, 6, 0.883 V       31, 8, 0.674 V
pump_charge_share                          0.942                0.947
lock_error_ps (at most 100), settling      51.75                115.3, missed
static error, settling                     +49.35 ps            -113.0 ps
start and largest error, settling          1008 ps, 1097 ps     1004 ps, 1233 ps
slipped cycles, settling                   0                    0
step_error_pct (at most 20), settling      13.04                10.08
lock error from both starts, model         17.05 ps, 12.59 ps   22.41 ps, 19.77 ps
count_errors (0), transistor               0                    0
sign_errors (0), transistor                0                    0
correction_error_pct (at most 20)          16.95                23.6, missed
power_mw, transistor                       4.833                4.737
phase, transistor                          +19.53 ps            -130.9 ps
drift, transistor                          -19.83 ps a cycle    -11.35 ps a cycle
CPU seconds (of it the fit)                847 (440)            401 (38)
=========================================  ===================  ===================

At ff_125C_1v71 the settling run settles to a static error of -113.0 ps,
while the model from the same start settles within 22.4 ps, so lock_error_ps
misses the row. Its cause was not traced. The trim, which covers +-250 ps,
would remove it on the chip, but the bench runs untrimmed. The transistor run
there starts from the same state, and its correction differs from the
model's by 23.6 %. At ss_n40C_1v71 every row of the bench holds, with an
untrimmed static error of +49.35 ps.

Five figures miss at the crossings in this section: bw_min_mhz and
bw_max_mhz at ff_125C_1v71, bw_max_mhz at ss_n40C_1v71, and lock_error_ps
and correction_error_pct at ff_125C_1v71.
