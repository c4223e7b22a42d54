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
