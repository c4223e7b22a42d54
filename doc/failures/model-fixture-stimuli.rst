.. ===========================================================================
.. model-fixture-stimuli.rst      Model fit fixtures driven unlike the loop
.. ===========================================================================

Model fit fixtures driven unlike the loop
=========================================

The design review (section 5, bench stimuli against the loop) set the model
fit's driven inputs beside the transistor loop at tt_027C_1v80. Four
fixtures differed from the loop, as listed below.

=======================  ===============================================  ==========================================
Fixture                  Drive before the change                          Loop
=======================  ===============================================  ==========================================
detector, pump charge    ref high 10 ns, fb high 5 ns, both rising in     fb high 3.366 ns, ref and fb rising in 283
                         146 ps, the detector alone on each input         and 285 ps into the detector, the monitor
                                                                          and 5 fF of wire
divider                  two inverter copies, 112 and 59 ps edges,        ring tap, 192 and 172 ps edges, fb 285 and
                         15 fF on fb                                      177 ps
ring                     first divider cell dividing by 3, no tap wire    first cell dividing by 2, 8 fF tap wire
=======================  ===============================================  ==========================================

The fixtures now take the loop's drive. ref and fb reach the detector
through the two inverter copies, each loaded by a copy of the monitor's
input devices and the 5 fF top-level wire, and fb is high for one clk2
period at N = 24 (4 ring periods, 3.33 ns). The divider is clocked by the
divider bench's copy of the ring's tap and drives 35 fF. The ring fixture
carries the 8 fF tap wire and holds the first divider cell's p and mod_in
low, as at every even N, so it reads whole pairs of periods. The fit now
stops where the divider's pulse is not the 4 + (N mod 4) ring periods that
the detector fixtures take.

The monitor's input devices are copied from tmon_edge with zero held low:
the four zero-mux legs, the inverters on the nodes they drive, the reference
buffer with the gates on its output, the feedback dummy with its loads, and
their wire loads. The rest of the monitor loads neither input. The pump and
filter fixture also takes ``.option noopiter klu``.

The attempts are listed below. Each was a scratch run at tt_027C_1v80 on the
cells of commit 6117b34 (schematic), with the fixture alone.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Attempt
     - Result
     - CPU time
   * - Whole monitor (tmon with the bias cell), held in preset as in the
       detector bench
     - ref and fb rise in 288.1 and 287.9 ps at the detector. ref to up
       230.5 ps, fb to dn 268.9 ps.
     - detector 11.3 s against 4.7 s, charge 49.0 s against 28.8 s
   * - Copy of the monitor's input devices (kept)
     - ref and fb rise in 287.4 ps. ref to up 230.9 ps, fb to dn 269.3 ps,
       within 0.4 ps of the whole monitor.
     - detector 5.7 s, charge 31.7 s
   * - Pump and filter fixture with ``noopiter klu`` (kept)
     - Every pump current, tap current, trim current and filter admittance
       within 3.4e-6 of the fixture before, at all three corners (model
       bench runs below).
     - 18 to 12 s at tt_027C_1v80, 18 to 9 s and 21 to 12 s at ss_125C_1v71
       and ff_n40C_1v89

In the charge fixture ref rises in 293 ps and falls in 120 ps and is high
9.958 ns, as in the loop. fb falls in 120 ps against 177 ps in the loop and
is high 3.291 ns against 3.366 ns, because it comes from the two inverters
and not from the divider's output stage. The detector acts on rising edges,
so this was left.

The fitted values before and after the change are listed below, read from
the fixtures' own output files of the model bench runs (commit 6117b34
before and commit b5a138c after, schematic, ``signoff sim -j 1 --samples 0``).
The lock windows do not move by more than 0.3 ps, so the servo's preset
still sets them (model document, section 9). The delays to the switches
grow equally on both sides, and the divider delay only moves the feedback
phase, so neither bears on the loop gain.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Value, before and after
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - ref and fb rise at the detector (ps)
     - 147, 287
     - 171, 351
     - 140, 258
   * - ref to up switch (ps)
     - 214.0, 230.9
     - 282.0, 306.5
     - 170.2, 181.0
   * - fb to dn switch (ps)
     - 252.4, 269.3
     - 332.1, 356.6
     - 197.1, 208.0
   * - reset width (ps)
     - 462.5, 462.3
     - 610.6, 610.5
     - 365.3, 364.3
   * - fine window, late and early (ps)
     - 90.7, 90.9
     - 90.8, 90.8
     - 82.2, 82.3
   * - coarse window, late and early (ps)
     - 450.3, 450.6
     - 448.6, 448.7
     - 414.0, 414.3
   * - divider delay (ps)
     - 573.2, 629.5
     - 741.6, 816.7
     - 453.5, 502.2
   * - pump near share
     - 0.9091, 0.8792
     - 0.9155, 0.8968
     - 0.8177, 0.9314
   * - pump far share
     - 0.7837, 0.7364
     - 0.8264, 0.7479
     - 0.8322, 0.8167

The near share moved by -3.3, -2.0 and +13.9 %. The charge fixture's
scatter moves it by about 8 % for a change that leaves every cycle's charge
within 0.01 fC (failure note "Charge fixture scatter moves the model's
figures"), and at ff_n40C_1v89 the fit before the change had ended at the
1.5 ns end of its knee search with a far share above the near share. The
change to the drive therefore cannot be told from the scatter in these
figures. The whole monitor in place of the copy gave a near share of 0.896
and a far share of 0.811 at tt_027C_1v80 against 0.881 and 0.719 (scratch
runs above), which is again within the scatter.

With the loop's loads the ring fixture reads band 41 at 0.8297 V at
1202.87 MHz against 1201.01 MHz before, 0.15 % faster, as the tuning bench
did when it took the same loads (six periods at a 5 ps step from the
operating point, tt_027C_1v80, scratch run). The effect of the ring fixture
on the model's figures is recorded with its settling (failure note "Ring
fixture read points while the ring settled").

The scratch runs read the kit through the run's header and netlist but not
through the run folder's ngspice init file, so their figures can differ from
the bench's in the last digits. Each pair of them was run alike.
