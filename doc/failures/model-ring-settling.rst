.. ===========================================================================
.. model-ring-settling.rst      Ring fixture read points while the ring settled
.. ===========================================================================

Ring fixture read points while the ring settled
===============================================

With the ring fixture loaded as in the loop (failure note "Model fit
fixtures driven unlike the loop"), the model bench at ss_125C_1v71 read
bw_max_mhz 4.277 at N = 24, over the specification's 4 MHz (commit 703d656,
schematic, ``signoff sim -j 1 --samples 0``). The fit had given band 46 the
knots 1203.34, 1218.59 and 1238.26 MHz at the taps 0.7153, 0.8035 and
0.9020 V, so the logic's gain count read 10 and set code 14, while the two
points measured 40 mV to each side of the lock point read 223 MHz/V.

The cause is the fixture's step through its points. One transient held each
point for two settling periods and read the next two, and the points were
ordered by frequency alone, so the tap points of the picked bands alternated
between 0.72 and 0.90 V. The ring takes about 5 ns to settle after a step of
vctrl or of its current range, as listed below (scratch runs of the ring
fixture's deck with the run folder's init file, ss_125C_1v71, band 46 unless
stated, 2 to 5 ps step).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Step, pair of periods read after it
     - 1.9 to 2.1 ns
     - 3.6 to 3.8 ns
     - 5.2 to 5.4 ns
     - settled
   * - vctrl 0.6544 to 0.7344 V (MHz)
     - 1191.29
     - 1198.28
     - 1200.04
     - 1200.52
   * - band 31 to 46 at 0.8035 V (MHz)
     - 1144.75
     - 1213.72
     - 1218.43
     - 1220.30

At 1.2 GHz the fixture read the pair about 2.5 to 4 ns after a step, so a
tap point after a 0.19 V step read up to 0.8 % off its settled value, and
the three knots of a band came out bent. The band search's points at vmid follow small band steps
and agree within 0.1 MHz in every attempt below.

Each run of the fixture now holds one control voltage and one current range
(the code's two upper bits), and the first point of a run starts settled
from its operating point. The attempts are listed below. Each fitted the
ring alone on the blocks of one fit at its corner (scratch runs with the run
folder's init file on the cells of commit 6117b34, schematic), and is set
against a reference run at 200 steps a period with eight settling periods
and four measured periods.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Ring fixture, bw_min, bw_max (MHz), pm (deg), ring CPU
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Points ordered by frequency, two settling periods (before)
     - 1.596 (20), 3.500 (21), 59.17, 30 s (bench)
     - 1.647 (20), 4.277 (24), 57.07, 31 s
     - 1.688 (15), 3.635 (23), 57.35, 31 s (bench)
   * - Six settling periods
     - not run
     - 1.719 (24), 3.400 (13), 59.30, 59 s
     - not run
   * - One control voltage a run
     - 1.637 (20), 3.415 (13), 59.27, 31 s
     - 1.705 (13), 3.348 (14), 59.41, 35 s
     - 1.723 (15), 3.439 (24), 57.46, 29 s
   * - One control voltage and range a run (kept)
     - 1.670 (12), 3.391 (13), 59.29, 29 s
     - 1.705 (13), 3.348 (14), 59.41, 27 s
     - 1.722 (14), 3.439 (24), 57.46, 28 s
   * - Reference
     - 1.674 (12), 3.394 (13), 59.29, 255 s
     - 1.724 (12), 3.379 (14), 59.35, 268 s
     - 1.732 (15), 3.561 (24), 57.49, 230 s

The ratio that sets each figure is given in parentheses. With one voltage a
run, band 32 at tt_027C_1v80 still read its low tap after the range step
from band 31, and N = 20 crossed at 1.637 MHz against 1.906 MHz in the
reference. The kept fixture lies within 1.2 % of the reference on bw_min and
0.1 deg on pm at every corner, and within 3.4 % on bw_max at ff_n40C_1v89.
There band 32's vmid point is the first point of the search, whose time step
comes from the fixture's guess before any band is measured (33 steps a
period in place of 44), so it reads 0.26 % low against about 0.13 % for the
other points, and N = 24 takes 448 MHz/V against 462 MHz/V. The logic's code
is the reference's at every ratio and corner, except N = 13 at ss_125C_1v71,
where the search picks band 21 against band 20 in the reference.

Main's fixture carried the same error. In the bench runs of commit 6117b34
on the same cells the logic set code 15 at N = 24 at ss_125C_1v71 against
code 8 now, and bw_max_mhz read 3.892 there against 3.348 now (model
document, section 8).
