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
pump, match, code 9   0.90 %            1.32 %            0.98 %        0.46 %
pump, match, code 3   0.55 %            2.16 %            0.93 %        0.48 %
pump, match, code 15  1.15 %            1.31 %            1.23 %        1.45 %
pump, match change    0.97 %            2.62 %            1.18 %        1.77 %
pump, memory          2.99 %            3.65 %            3.12 %        2.25 %
pump, hold span       186.6 mV          186.6 mV          197.1 mV      196.4 mV
pump, hold settle     1006 ns, missed   436 ns            790 ns        453 ns
pump, trim            monotonic         monotonic         monotonic     monotonic
timemon, error        4.50 ps           3.50 ps           0.25 ps       1.50 ps
timemon, flags        0                 0                 0             0
====================  ================  ================  ============  ============

The pump's match is given at the nominal code 9 and at codes 3 and 15, the
lowest and highest that the band search sets, and its change across the
window is the worst of the three codes. The memory is the charge of the zero-
error cycle after a 10 ns one-sided pulse from 0.45 V at code 9, as a share
of the pulse's charge. At fs_027C_1v80 and sf_027C_1v80 the match is 1.25,
1.40 and 1.52 % and 0.56, 0.32 and 1.27 %, its change 1.50 and 1.32 %, the
memory 3.69 and 4.29 %, the trim is monotonic, and the fine window is 86.25
ps and 76.25 to 78.75 ps with a coarse window of 430 ps (pump and pfd
benches). The timemon figures are from the monitor reading document, section
7. The pump runs were made on the cells and pump bench of commit ed874fc and
took 12.5 to 23.6 CPU seconds, two at a time. The pfd runs on the cells of
commits 31fdc02 and 41e2ae4 took 290 to 350 CPU seconds, and the tuning and
divider runs on the cells of commit 02acc31 took 196 to 359 and 150 to 182
CPU seconds. The stream bench (timemon_stream) and the system benches
(detector, model and loop) were not run at the crossings.

3. Pump figures
---------------

The pump bench prints the figures below at the six crossings (private
crossing configuration, schematic, cells and bench of commit ed874fc, two
runs at a time). The bench's intermediate measures (vmid_end, vup_held and
the like) are left out. The figures and the memory run are described in the
failure notes on the pump charge at zero error and after a long pulse and on
the pump bench's DC points.

=====================  ========  ========  ========  ========  ========  ========
Figure                 ss_n40C   ff_125C   tt, RC    tt, RC    fs_027C   sf_027C
                       _1v71     _1v71     high      low       _1v80     _1v80
=====================  ========  ========  ========  ========  ========  ========
mismatch_pct           0.902     1.32      0.981     0.464     1.25      0.560
mismatch_code3_pct     0.553     2.16      0.934     0.480     1.40      0.318
mismatch_code15_pct    1.15      1.31      1.23      1.45      1.52      1.27
match_change_pct       0.967     2.62      1.18      1.77      1.50      1.32
icp_ua                 77.17     94.79     80.34     105.9     92.25     89.60
buffer_error_mv        7.58      14.36     7.63      8.44      8.87      8.08
trim_unit_na           12.54     16.99     13.88     18.00     14.66     16.52
trim_zero_na           -2.47     0.759     -0.642    -1.04     -0.247    -1.66
trim_bit0_u            1.000     1.001     1.000     1.000     1.000     1.000
trim_bit1_u            2.000     2.001     2.000     2.000     2.000     2.000
trim_bit2_u            4.001     4.001     4.000     4.000     4.000     4.001
trim_bit3_u            8.001     8.001     8.000     8.000     8.000     8.001
trim_bit4_u            16.00     16.00     16.00     16.00     16.00     16.00
trim_bit5_u            32.00     32.00     32.00     32.00     32.00     32.00
trim_bit6_u            64.00     64.00     64.00     64.00     64.00     64.00
trim_zero_u            0.197     0.0447    0.0462    0.0577    0.0168    0.100
trim_weight_error_u    0.00308   0.00298   0.00141   0.00165   0.000824  0.00307
trim_sum_error_u       6e-11     9e-8      3e-8      4e-8      3e-8      2e-8
trim_monotonic_errors  0         0         0         0         0         0
spe_ps                 2.12      -2.99     -1.86     -0.339    -2.67     0.465
hold_mid_mv            -4.92     0.0626    2.59      -3.89     1.16      -0.276
hold_up_mv             88.43     107.5     101.9     100.4     114.8     88.85
hold_down_mv           98.41     79.09     95.27     96.04     82.07     108.1
hold_span_mv           186.6     186.6     197.1     196.4     196.9     196.9
hold_settle_ns         1005.9    436.4     790.1     452.6     577.7     640.4
memory_pulse_fc        727.3     864.3     759.1     994.2     873.7     845.7
memory_next_fc         21.74     31.57     23.72     22.42     32.21     36.28
memory_dummy_mv        52.78     53.42     49.28     43.35     45.41     59.30
memory_pct             2.99      3.65      3.12      2.25      3.69      4.29
CPU seconds            23.6      12.5      15.1      13.7      13.6      17.7
=====================  ========  ========  ========  ========  ========  ========

The same bench at the three sign-off corners gives the figures below
(sign-off configuration, the same commit and conditions).

=====================  ========  ========  ========
Figure                 tt_027C   ss_125C   ff_n40C
                       _1v80     _1v71     _1v89
=====================  ========  ========  ========
mismatch_pct           0.692     0.704     1.44
mismatch_code3_pct     0.731     0.400     1.35
mismatch_code15_pct    0.798     1.66      1.63
match_change_pct       1.35      1.91      1.10
icp_ua                 90.93     74.48     111.4
buffer_error_mv        7.97      9.39      7.08
trim_unit_na           15.60     11.24     21.14
trim_zero_na           -0.803    0.437     -2.87
trim_bit0_u            1.000     1.001     1.000
trim_bit1_u            2.000     2.001     2.000
trim_bit2_u            4.000     4.001     4.000
trim_bit3_u            8.000     8.001     8.000
trim_bit4_u            16.00     16.00     16.00
trim_bit5_u            32.00     32.00     32.00
trim_bit6_u            64.00     64.00     64.00
trim_zero_u            0.0515    0.0389    0.136
trim_weight_error_u    0.0015    0.00457   0.00177
trim_sum_error_u       4e-8      6e-8      8e-9
trim_monotonic_errors  0         0         0
spe_ps                 -1.17     -0.251    -2.66
hold_mid_mv            7.06      2.96      1.45
hold_up_mv             101.4     98.52     106.4
hold_down_mv           95.58     88.10     100.6
hold_span_mv           196.9     186.6     207.0
hold_settle_ns         609.8     740.5     505.4
memory_pulse_fc        866.7     679.5     1059.3
memory_next_fc         26.01     22.65     30.48
memory_dummy_mv        46.78     88.96     33.85
memory_pct             3.00      3.33      2.88
CPU seconds            14.8      16.3      22.1
=====================  ========  ========  ========

4. Misses
---------

Three items miss at the crossings, and each is listed in ``signoff/pending``
under the key given below. The pump's match, which missed at ff_125C_1v71
with the cell of commit 41e2ae4, now holds at every crossing (failure note
on the pump match lost at fast, hot and low supply).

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
* The hold settling at ss_n40C_1v71 (``crossing_hold_settle``), 1005.9 ns
  against 1000 ns with the cell of commit ed874fc (1004.8 ns before). With vmid held by an ideal source in a probe deck the same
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
