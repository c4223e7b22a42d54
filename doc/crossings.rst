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

==================  ================  ================  ============  ============
Bench, figure       ss_n40C_1v71      ff_125C_1v71      tt, RC high   tt, RC low
==================  ================  ================  ============  ============
tuning, fmin        239.7 MHz         513.2 MHz         324.8 MHz     473.5 MHz
tuning, fmax        1599 MHz          2496 MHz          2190 MHz      2386 MHz
tuning, overlap     13.2 %, missed    49.7 %            31.0 %        46.4 %
tuning, order       0                 1, missed         0             0
divider, counts     2 errors, missed  0                 0             0
pfd, fine window    86.25 ps          78.75, 81.25 ps   81.25 ps      81.25, 83.75
pfd, coarse window  450 ps            410, 430 ps       430 ps        430 ps
pump, mismatch      3.17 %            5.27 %, missed    3.52 %        2.77 %
pump, hold settle   1005 ns, missed   436 ns            789 ns        452 ns
pump, trim          monotonic         monotonic         monotonic     monotonic
timemon, error      4.50 ps           3.50 ps           0.25 ps       1.50 ps
timemon, flags      0                 0                 0             0
==================  ================  ================  ============  ============

At fs_027C_1v80 and sf_027C_1v80 the pump's mismatch is 4.08 % and 2.62 %,
its trim is monotonic, and the fine window is 86.25 ps and 76.25 to 78.75 ps
with a coarse window of 430 ps (pump and pfd benches). The timemon figures
are from the monitor reading document, section 7. The pump and pfd runs were
made on the cells of commits 31fdc02 and 41e2ae4 and took 18 to 60 and 290 to 350 CPU
seconds, and the tuning and divider runs on the cells of commit 02acc31 took
196 to 359 and 150 to 182 CPU seconds. The stream bench (timemon_stream) and the
system benches (detector, model and loop) were not run at the crossings.

3. Misses
---------

Four figures miss at the crossings, and each is listed in ``signoff/pending``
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
* The pump's mismatch at ff_125C_1v71 (``crossing_pump_match``), 5.27 %
  against 5 %.
* The hold settling at ss_n40C_1v71 (``crossing_hold_settle``), 1005 ns
  against 1000 ns.
