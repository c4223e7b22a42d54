.. ===========================================================================
.. pfd-bench-stimulus.rst      Detector bench inputs unlike the loop's
.. ===========================================================================

Detector bench inputs unlike the loop's
=======================================

1. Cause
--------

The pfd bench drove ref and fb through two inverter copies with the
detector as their only load, so both inputs rose in 149 ps at tt_027C_1v80.
In the transistor loop one kit inv_2 drives the detector, the monitor and
5 fF of wire, and ref rises in 283 ps and fb in 285 ps (the design review,
section 5.2). The bench also held fb high for 12 ns, "as at N = 12", while
the divider's output is high for one clk2 period, 4 + (N mod 4) ring
periods. That is 3.37 ns at N = 24 and at most 9.33 ns (N = 15), so no
ratio leaves fb high when the edge flops clear, as the bench did. The
windows' sensitivity to either difference had not been measured.

2. Fix
------

The bench now loads ref and fb as the loop does and drives fb with the
divider's pulse.

* A copy of the monitor's input stage (bench_monitor_inputs, the zero mux,
  its dummy legs and the gates behind them in tmon_edge, with zero low) and
  the two 5 fF top-level wires (cw_ref, cw_fb) load the inputs. In a probe
  at tt_027C_1v80 the whole tmon_edge cell in place of the copy moved the
  edges of ref and fb by 0.2 ps at most, and took 40 % more CPU time.
* fb is high for 3.37 ns at the detector (fbhigh = 3.41n at the source). The
  longest pulse, 9.33 ns at N = 15, is run by setting fbhigh = 9.37e-9 with
  ``--at``, outside CI.
* The settling run prints the inputs as the detector sees them (ref_rise_ps,
  fb_rise_ps, fb_high_ns). Each trial measures every feedback edge against
  its reference edge at the detector, and the bench prints the largest
  distance from the planned offset (edge_error_ps). Above 10 ps it prints
  no window, because the search would not have tested what it planned.
* The trials move the feedback pulses with an alter in place of alterparam
  and reset, so a run reads the netlist three times instead of six. Each
  trial still starts from the settled vc, and its waveforms are unchanged.
* KLU factors the matrix (section 5).

With these inputs at tt_027C_1v80, ref rises in 292.8 ps and fb in 292.7 ps,
and fb is high for 3.368 ns (3.366 ns in the loop). The fall times are not
matched to the loop's fb (177 ps from the divider), because the windows act
on rising edges only.

3. Results
----------

The table below gives the windows printed by the bench before and after the
change, each as the early side and then the late side. Every run is a
``signoff sim -j 1 --samples 0`` run on the schematic with estimated wire
loads and the cells of commit 6117b34, the runs before on the bench of that
commit and those after on commit 872b9e5. The crossings were run on the
devices and passives of ss_125C_1v71 and ff_n40C_1v89 with ``--at temp``
and ``--at vdd``. The crossing figures before are those of the crossings
document, section 5 (commit 4555be2).

================  =================  =================  ============  ============
Corner            Fine, before       Fine, after        Coarse,       Coarse,
                                                        before        after
================  =================  =================  ============  ============
tt_027C_1v80      81.25, 83.75 ps    83.75, 86.25 ps    430, 430 ps   430, 430 ps
ss_125C_1v71      83.75, 86.25 ps    83.75, 86.25 ps    430, 430 ps   430, 430 ps
ff_n40C_1v89      81.25, 83.75 ps    81.25, 88.75 ps    430, 410 ps   430, 410 ps
ss_n40C_1v71      86.25, 86.25 ps    86.25, 86.25 ps    450, 450 ps   450, 450 ps
ff_125C_1v71      78.75, 83.75 ps    81.25, 83.75 ps    430, 410 ps   430, 410 ps
================  =================  =================  ============  ============

Both rows hold at every corner. The feedback pulse of N = 15 (fb high for
9.29 to 9.33 ns at the detector) gives the same windows as the pulse of
N = 24 at all five corners (bench of commit 776ea01 with ``--at
fbhigh=9.37e-9``, which differs from commit 872b9e5 only in the solver). The
other figures after the change are listed below.

================  =========  =========  ==========  ========  =========  ==========
Corner            ref rise   fb rise    fb high     edge      min_pulse  power_uw
                                                    error
================  =========  =========  ==========  ========  =========  ==========
tt_027C_1v80      292.8 ps   292.7 ps   3.368 ns    2.92 ps   298.2 ps   464.8
ss_125C_1v71      357.1 ps   357.0 ps   3.370 ns    2.02 ps   388.1 ps   447.6
ff_n40C_1v89      259.8 ps   259.9 ps   3.356 ns    1.83 ps   229.0 ps   478.7
ss_n40C_1v71      401.0 ps   400.6 ps   3.333 ns    2.26 ps   369.3 ps   457.3
ff_125C_1v71      293.9 ps   294.0 ps   3.361 ns    5.40 ps   284.8 ps   441.9
================  =========  =========  ==========  ========  =========  ==========

The bench's min_pulse_ps moved from 290.5 to 298.2 ps at tt_027C_1v80, from
386.8 to 388.1 ps at ss_125C_1v71 and from 227.5 to 229.0 ps at
ff_n40C_1v89, and power_uw by 2.7 to 3.4 uW. The edge error comes from the
detector's own inputs, which pull each other while both are switching. It
reaches 3.25 ps at tt_027C_1v80 and 4.88 ps at ff_n40C_1v89 without the
loads (copies with eight steps, section 4).

4. Attempts
-----------

Each difference was tried alone at tt_027C_1v80 and ff_n40C_1v89. The
bench's own search steps by 2.5 ps, so copies of the deck with eight steps
in place of four (0.16 ps) were also run. The table gives the early and
late sides of the fine window. The first row is the bench of commit
6117b34, and every other row the bench of commit 872b9e5, on the cells of
commit 6117b34 (schematic). The pulses of 12 and 9.33 ns were set with
``--at fbhigh`` in signoff sim runs. The runs with the detector alone and
those with eight steps are copies of the deck that signoff wrote, run in
ngspice alone. The coarse window did not move in any of these runs (430
and 430 ps at tt_027C_1v80, 430 and 410 ps at ff_n40C_1v89).

=================================  ============  ============  ============  ============
Feedback pulse and loads           tt, 4 steps   tt, 8 steps   ff, 4 steps   ff, 8 steps
=================================  ============  ============  ============  ============
12 ns, detector only (before)      81.25, 83.75  not run       81.25, 83.75  80.08, 84.30
3.37 ns, detector only             81.25, 83.75  82.42, 83.98  81.25, 83.75  80.08, 84.30
12 ns, loop's loads                83.75, 86.25  not run       81.25, 88.75  not run
3.37 ns, loop's loads (kept)       83.75, 86.25  83.05, 85.55  81.25, 88.75  80.55, 88.36
9.33 ns, loop's loads              83.75, 86.25  not run       81.25, 88.75  not run
=================================  ============  ============  ============  ============

The pulse width moves neither window, because the windows
are decided within about 1 ns of the rising edges and fb falls after that.
The loads widen the late side by 1.6 ps at tt_027C_1v80 and 4.1 ps at
ff_n40C_1v89, and the early side by 0.5 to 0.6 ps. With the loop's inputs the
late side at ff_n40C_1v89 lies 1.6 ps under the 90 ps limit, which is less
than the servo's dither of about 3 ps (failure note on the lock windows at
the crossings). The detector cell was not changed.

5. CPU time
-----------

The loads add 36 small MOSFETs to the 667 of the deck and 1.9 % more Newton
iterations at tt_027C_1v80 (34733 against 34099 in the settling run and the
four trials). Moving the trials' pulses by an alter saves three readings of
the netlist. In two interleaved pairs at each corner the deck of commit
776ea01 took 59.7 and 51.9 s against 56.4 and 54.0 s before at
tt_027C_1v80, 48.4 and 47.8 s against 48.8 and 48.4 s at ss_125C_1v71, and
70.5 and 66.8 s against 68.1 and 66.7 s at ff_n40C_1v89, so the two changes
about cancel. KLU (commit 872b9e5) then gave the same printed figures at the
three corners and took 11 to 18 % less time in a single pair of runs at
each corner (45.9 against 51.7 s at tt_027C_1v80). Its figures at
ss_n40C_1v71 differ from those of the default solver only in the fourth
digit of min_pulse_ps, power_uw and the edge times.

The table below gives the CPU seconds (user and system) of the bench before
and after. The signoff columns are the runs of section 2, and the last two
columns are interleaved pairs of the same decks run in ngspice alone. The
machine ran other simulations throughout. The CI run of commit b2291f2 took
131, 125 and 172 s with eight runs side by side (CPU time document).

================  ===============  ===============  ====================  ====================
Corner            signoff, before  signoff, after   ngspice pairs,        ngspice pairs,
                                                    before                after
================  ===============  ===============  ====================  ====================
tt_027C_1v80      59.8             47.4             51.7, 51.3            47.1, 46.8
ss_125C_1v71      50.0             42.4             46.2, 46.7            41.1, 42.2
ff_n40C_1v89      68.2             59.4             64.0, 63.6            59.7, 58.2
ss_n40C_1v71      not run          54.9             not run               not run
ff_125C_1v71      not run          45.3             not run               not run
================  ===============  ===============  ====================  ====================
