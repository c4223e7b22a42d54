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
tuning, fmin          238.3 MHz         513.3 MHz         324.8 MHz     473.5 MHz
tuning, fmax          1596 MHz          2465 MHz          2190 MHz      2386 MHz
tuning, overlap       13.3 %, missed    49.7 %            31.0 %        46.4 %
tuning, order         0                 1, missed         0             0
divider, counts       2 errors, missed  0                 0             0
pfd, fine window      86.25 ps          81.25, 83.75 ps   81.25 ps      81.25, 83.75
pfd, coarse window    450 ps            410, 430 ps       430 ps        430 ps
pump, match, code 9   0.90 %            1.32 %            0.98 %        0.46 %
pump, match, code 3   0.55 %            2.16 %            0.93 %        0.48 %
pump, match, code 15  1.15 %            1.31 %            1.23 %        1.45 %
pump, match change    0.97 %            2.62 %            1.18 %        1.77 %
pump, memory          1.79 %            4.07 %            3.12 %        2.25 %
pump, hold span       186.6 mV          186.6 mV          197.1 mV      196.4 mV
pump, hold settle     1006 ns, missed   436 ns            790 ns        453 ns
pump, trim            monotonic         monotonic         monotonic     monotonic
timemon, error        3.25 ps           4.50 ps           0.25 ps       1.50 ps
timemon, flags        0                 0                 0             0
====================  ================  ================  ============  ============

The figures at ss_n40C_1v71 and ff_125C_1v71 come from single runs on the
schematic with estimated wire loads, through ``signoff sim -j 1 --samples
0`` on the devices and passives of ss_125C_1v71 with ``--at temp=-40 --at
vdd=1.71`` and of ff_n40C_1v89 with ``--at temp=125 --at vdd=1.71``. The
tuning and divider runs are on commit b9ddb4c, whose benches load the ring
and the divider as the loop does, and the pfd and pump runs on commit
6fe0c11, whose benches drive and load the detector and pump as the loop
does. The cells of the two commits differ in one comment of the pfd cell.
Four runs were made at a time on a machine shared with other simulations,
and their CPU seconds (signoff sim with its children) are given below.

=========  ==============  ==============
Bench      ss_n40C_1v71    ff_125C_1v71
=========  ==============  ==============
tuning     75.8            33.9
divider    43.8            49.0
pfd        58.9            51.1
pump       23.4            11.9
=========  ==============  ==============

The tt columns were not run again. Their tuning and divider figures come
from the cells and benches of commit 02acc31 and their pfd figures from the
cells of commits 31fdc02 and 41e2ae4, all through a private crossing
configuration. The pump's match is given at the nominal code 9 and at codes
3 and 15, the lowest and highest that the band search sets, and its change
across the window is the worst of the three codes. The memory is the charge
of the zero-error cycle after a 10 ns one-sided pulse from 0.45 V at code 9,
as a share of the pulse's charge. At fs_027C_1v80 and sf_027C_1v80 the match
is 1.25, 1.40 and 1.52 % and 0.56, 0.32 and 1.27 %, its change 1.50 and 1.32
%, the memory 3.69 and 4.29 %, the trim is monotonic, and the fine window is
86.25 ps and 76.25 to 78.75 ps with a coarse window of 430 ps (pump and pfd
benches). The pump figures of the tt columns come from the cells and pump
bench of commit ed874fc (section 3). The timemon figures at the two
crossings are from the monitor reading document, section 7 (commit 2bfe507),
and those of the tt columns come from earlier cells. The stream bench
(timemon_stream) was not run at the crossings.

3. Pump figures
---------------

The pump bench prints the figures below at the six crossings (private
crossing configuration, schematic, cells and bench of commit ed874fc, two
runs at a time). The bench's intermediate measures (vmid_end, vup_held and
the like) are left out. The figures and the memory run are described in the
failure notes on the pump charge at zero error and after a long pulse and on
the pump bench's DC points. In these runs spe_ps takes 250 ps of switch
overlap. The bench now reads the overlap in its memory run (failure note on
the pump bench's overlap and bias loads), and only ss_n40C_1v71 and
ff_125C_1v71 were run again with it, as given after this table.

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

The present bench, which reads the overlap and loads the bias outputs with
diodes, gives the figures below at the two crossings of section 2 (commit
6fe0c11, schematic, ``signoff sim -j 1 --samples 0`` with the crossing
options, four runs at a time). Every row holds except hold_settle at
ss_n40C_1v71.

=====================  ============  ============
Figure                 ss_n40C_1v71  ff_125C_1v71
=====================  ============  ============
mismatch_pct           0.902         1.32
mismatch_code3_pct     0.553         2.16
mismatch_code15_pct    1.15          1.31
match_change_pct       0.967         2.62
icp_ua                 77.17         94.79
buffer_error_mv        7.58          14.36
trim_unit_na           12.54         16.99
trim_zero_na           -2.47         0.759
trim_bit0_u            1.000         1.001
trim_bit1_u            2.000         2.001
trim_bit2_u            4.001         4.001
trim_bit3_u            8.001         8.001
trim_bit4_u            16.00         16.00
trim_bit5_u            32.00         32.00
trim_bit6_u            64.00         64.00
trim_zero_u            0.197         0.0447
trim_weight_error_u    0.00308       0.00298
trim_sum_error_u       4e-8          1e-7
trim_monotonic_errors  0             0
hold_mid_mv            -1.62         0.0626
hold_up_mv             88.39         107.5
hold_down_mv           98.41         79.09
hold_span_mv           186.6         186.6
hold_settle_ns         1005.9        436.4
memory_pulse_fc        727.6         863.4
memory_next_fc         13.03         35.13
memory_dummy_mv        52.83         53.52
memory_pct             1.79          4.07
overlap_ps             523.4         422.2
spe_ps                 3.73          -4.93
CPU seconds            23.4          11.9
=====================  ============  ============

Against the runs of commit ed874fc the match, trim and hold figures agree
within 0.05 of their units, except hold_mid_mv at ss_n40C_1v71 (-4.92
against -1.62 mV) and trim_sum_error_u, which stays under 2e-7 units. The memory moved from 2.99 to 1.79 % at ss_n40C_1v71 and
from 3.65 to 4.07 % at ff_125C_1v71, while the three sign-off corners moved
by at most 0.25 points with the same bench change. The cause of that move
was not traced.

The bench of commit 776ea01, which reads the overlap and loads the bias
outputs with diodes, gives the figures below at the three sign-off corners
(sign-off configuration, cells of commit 6117b34, one run at a time).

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
trim_sum_error_u       7e-9      5e-8      5e-8
trim_monotonic_errors  0         0         0
hold_mid_mv            7.06      2.96      1.45
hold_up_mv             101.4     98.54     106.4
hold_down_mv           95.58     88.10     100.6
hold_span_mv           196.9     186.6     207.0
hold_settle_ns         609.8     740.5     505.4
memory_pulse_fc        859.3     681.6     1060.9
memory_next_fc         26.13     22.13     27.86
memory_dummy_mv        46.94     89.82     33.93
memory_pct             3.04      3.25      2.63
overlap_ps             433.7     583.6     344.8
spe_ps                 -2.16     -0.429    -3.87
CPU seconds            17.5      15.9      27.9
=====================  ========  ========  ========

4. Misses
---------

Seven items miss at the crossings, and each is kept as an open item under the
key given below. The pump's match, which missed at ff_125C_1v71 with the
cell of commit 41e2ae4, holds at every crossing with the present cell
(failure note on the pump match lost at fast, hot and low supply).

* The band 47 to 48 boundary of the ring (``ring_crossing_boundary``). At
  ss_n40C_1v71 bands 47 and 48 overlap by 13.3 % against 20 %, with a centre
  ratio of 1.273. At ff_125C_1v71 the centre of band 48 runs at 1793 MHz
  against 1846 MHz for band 47, because band 48 reaches only 1840 MHz at the
  top of the window. The range step and the MOS bank ratio move in opposite
  directions with temperature (failure note on the top range at the
  crossings). The band plan is to be sized again on the extracted ring.
* The divider at 2400 MHz at ss_n40C_1v71 (``divider_crossing_2400``). N =
  23 and 15 count N + 1 at 2400 MHz, while every ratio counts right at N x
  50 MHz, and the ring reaches 1596 MHz there (failure note on the slow cold
  window).
* The hold settling at ss_n40C_1v71 (``crossing_hold_settle``), 1005.9 ns
  against 1000 ns on commit 6fe0c11, as with the cell and bench of commit
  ed874fc (1004.8 ns with the cell before it). With vmid held by an ideal
  source in a probe deck the same step settles in 525.9 ns, so about half
  of the time is the mid-rail buffer's recovery.
* The closed-loop bandwidth at ss_n40C_1v71 (``crossing_model_bandwidth``),
  4.495 MHz against 4 MHz at N = 18. The gain count of 30 lies on the
  rounding point between codes 4 and 5 and sets code 5 in band 47, which
  locks at 0.996 V with 413 MHz/V.
* The jitter estimate at ff_125C_1v71 (``crossing_jitter``), 13.21 ps
  against 12 ps at N = 24, of which the ring gives 13.09 ps. Band 31 locks
  at 0.669 V with 344 MHz/V, and code 7 with a near share of 0.6335 gives a
  crossover of 1.447 MHz.
* The static error across the control window at both crossings
  (``crossing_spe_window``), 38.94 ps at ss_n40C_1v71 and 65.08 ps at
  ff_125C_1v71 against 25 ps, both at code 3 at vdd - 0.45 V, as at the
  sign-off corners (olomark:spec:spe_window).
* The transistor run's agreement with the model at both crossings
  (``crossing_model_agreement``), 22.1 % at ss_n40C_1v71 and 53.26 % at
  ff_125C_1v71 against 20 %.

The last three come from the near share of the pump charge fixture and
from the loop gain that the picked band and code give. Run with a tight
step, the fixture's near share moves from 1.093 to 0.995 at ss_n40C_1v71
and from 0.634 to 0.745 at ff_125C_1v71, and the bandwidth and jitter rows
still miss with those shares, at 4.032 MHz and 12.09 ps (failure note on the
loop gain rows missed at the crossings). The cause of the ff_125C_1v71
agreement figure was not traced beyond the drifts of the two runs.

5. System benches
-----------------

The model and loop benches were run once at both crossings on commit
b9ddb4c, which holds the self-cascoded pump with its class-AB dummy buffer,
the detector's window edge flops cleared by en, and the model fit's
fixtures driven as the loop drives them. The pfd bench was run on commit
6fe0c11, whose bench drives fb with the divider's pulse at N = 24 and loads
ref and fb as the loop does. Every run is on the schematic with
estimated wire loads, through ``signoff sim -j 1 --samples 0`` with the
crossing options of section 2, four runs at a time on a machine shared with
other simulations. CPU seconds are those of signoff sim with its children.
These runs replace the runs on commit 4555be2. The stream bench was not run
at the crossings.

The detector bench was run once at both crossings on the schematic, on commit 637ad33, which
holds the detector bench's window grid and the pump of commit b9ddb4c, with
the crossing options of section 2, two runs at a time beside one loop run.
It gives the figures below. The monitor readings are the packet iteration
through olomark_tmon, as in the detector bench's corner runs.

====================================  ==============  ==============
Figure (limit)                        ss_n40C_1v71    ff_125C_1v71
====================================  ==============  ==============
Band, lock voltage                    52, 0.931 V     31, 0.667 V
Kvco at the lock voltage              374.7 MHz/V     340.1 MHz/V
vmid                                  0.911 V         0.709 V
spe_before_ps, code 9                 +19.43          +1.30
Monitor reading, code 9               +19.5 ps        +1.5 ps
Trimmed codes at pump codes 9, 3, 15  6, -4, 8        0, -4, 1
spe_after_ps (at most 25)             1.61            1.46
reference spur (at most -35 dBc)      -57.18          -67.39
Code 9 at 0.45 V, vmid, vdd - 0.45    -13.65, -0.42,  +14.64, +4.34,
                                      +16.30          +28.67
Code 3 at the same points             -1.01, +1.22,   +42.71, +0.48,
                                      +38.94          +65.08
Code 15 at the same points            -19.76, -0.84,  +7.72, +4.89,
                                      +14.21          +25.90
spe_window_ps (at most 25)            38.94, missed   65.08, missed
CPU seconds                           289.8           239.4
====================================  ==============  ==============

Every trim ended with cal_done and no monitor flag. The rows spe_after_trim
and reference_spur hold at both crossings, and spe_window misses at both, as
at the three sign-off corners, with the worst point at code 3 at vdd -
0.45 V (failure note "Static error moves out of 25 ps across the control
window"). At ff_125C_1v71 code 9 misses at vdd - 0.45 V as well. The
detector bench takes the band nearest 1200 MHz at vmid on its own ring, and
at ss_n40C_1v71 that is band 52, where the model's fit locks N = 24 in band
53 (loop table below); the two ring fixtures were not compared further.

The pfd bench gives the windows below. Both rows hold at both crossings.

==================  ==============  ==============
Figure              ss_n40C_1v71    ff_125C_1v71
==================  ==============  ==============
fine_window_ps      86.25, 86.25    81.25, 83.75
coarse_window_ps    450, 450        430, 410
min_pulse_ps        369.3           284.8
fb_high_ns          3.333           3.361
CPU seconds         58.9            51.1
==================  ==============  ==============

A first pair of pfd runs on the earlier bench of commit b9ddb4c read the
same windows, except 78.75 ps on the early side of the fine window at
ff_125C_1v71, with 60.0 and 48.5 CPU seconds.

The model bench gives the figures below, from the behavioural loop fitted at
the crossing. The ratio that sets each figure is given in parentheses.

=================================  ===================  ===================
Figure (limit)                     ss_n40C_1v71         ff_125C_1v71
=================================  ===================  ===================
bw_min_mhz (at least 1.2)          1.888 (20)           1.262 (21)
bw_max_mhz (at most 4)             4.495 (18), missed   2.338 (20)
pm_min_deg (at least 45)           57.12 (18)           55.91 (21)
lock_us (at most 30)               18.51 (12)           18.47 (24)
jitter_ps (at most 12), estimate   6.153                13.21, missed
pump_share_near                    1.093                0.6335
pump_share_far                     0.8471               0.8071
pump_knee_ps                       596.1                24.56
CPU seconds                        146.2                116.8
=================================  ===================  ===================

At ss_n40C_1v71 band 47 locks N = 17 at 0.874 V and N = 18 at 0.996 V, with
407 and 413 MHz/V. The gain count reads 32 and 30, and 30 counts lie on the
rounding point of the code rule, so N = 18 gets code 5 where N = 17 gets
code 4, and its closed loop reaches 4.495 MHz. N = 21 (band 48 at 0.733 V,
396 MHz/V, code 6) reaches 4.431 MHz. At ff_125C_1v71 N = 24 runs in band
31 at 0.669 V with 344 MHz/V and code 7, and the crossover is 1.447 MHz. The
ring gives 13.09 ps of the jitter there (thermal 7.81, flicker 7.69 and bias
chain 7.17 ps). The near shares differ from the 0.942 and 0.947 of commit
4555be2 by more than the fixture's scatter at tt, and a tight-step run of
the same charge decks reads 0.9947 and 0.7447. With those shares the two
misses remain, at 4.032 MHz and 12.09 ps (failure note on the loop gain rows
missed at the crossings). The band 17 of commit 4555be2, which locked N =
17 at 0.630 V with 67.2 MHz/V at ff_125C_1v71, is no longer picked, as N =
17 now runs in band 16 at 0.707 V with 249 MHz/V.

The loop bench gives the figures below. Settling marks the settling run
(fitted ring and divider, the other blocks on transistors), transistor the
transistor run (every block on transistors) and model the behavioural loop
fitted at the crossing. correction_error_pct compares the transistor run
with the model. The loop runs at trim code 0.

=========================================  ===================  ===================
Figure (limit), run                        ss_n40C_1v71         ff_125C_1v71
=========================================  ===================  ===================
Band, current code, fitted lock voltage    53, 6, 0.881 V       31, 7, 0.669 V
pump_charge_share                          1.093                0.6335
lock_error_ps (at most 100), settling      49.10                20.27
static error, settling                     +43.37 ps            +14.87 ps
start and largest error, settling          1002 ps, 1164 ps     1005 ps, 1167 ps
slipped cycles, settling                   0                    0
step_error_pct (at most 20), settling      7.097                4.014
lock error from both starts, model         27.60 ps, 23.64 ps   24.23 ps, 18.02 ps
count_errors (0), transistor               0                    0
sign_errors (0), transistor                0                    0
correction_error_pct (at most 20)          22.10, missed        53.26, missed
power_mw, transistor                       4.913                4.861
phase, transistor                          +27.26 ps            +35.93 ps
drift, transistor                          -12.57 ps a cycle    +10.73 ps a cycle
drift, model of the transistor run         -21.55 ps a cycle    -10.27 ps a cycle
CPU seconds (of it the fit)                501.9 (62)           414.3 (47)
=========================================  ===================  ===================

The settling runs lock at both crossings. At ff_125C_1v71 the settling run
on commit 4555be2 settled to a static error of -113.0 ps, and it now settles
to +14.87 ps. The transistor run misses its agreement with the model at both
crossings. At ss_n40C_1v71 the model corrects 48.8 ps in the first cycle
after the +200 ps step, where the transistor run corrects 35.7 ps, which
fits the high near share of 1.093. At ff_125C_1v71 the transistor run's
corrections lie 7.9 to 27.8 ps below the model's in every stepped cycle, in
both directions, and the two runs leave their unstepped cycles with drifts
of opposite sign. Which drift does not hold through the stepped cycles was
not traced.
