.. ===========================================================================
.. pump-bench-stimulus.rst      Pump bench overlap and bias loads
.. ===========================================================================

Pump bench overlap and bias loads unlike the loop's
===================================================

1. Cause
--------

The pump bench's static error (spe_ps) took the match's charge over 250 ps
of reset overlap, the figure of the plan. In the transistor loop at
tt_027C_1v80 both switches are on for 390 to 474 ps (455 ps before the
steps), and in the pfd bench the switches are on for 466 ps (up) and 455 ps
(down) (the design review, section 5.2).
The bench also held the bias cell's outputs for the other cells (ibias_vco,
ibias_mon and ibias_cmp) at 0.85 V with ideal sources, where the loop has
1.191, 0.837 and 0.848 V on their cells. Whether that moves the pump
current had not been measured. No row reads spe_ps.

2. Fix
------

The overlap is now read in the bench. The memory run already drives the
pump from the detector, and its second cycle has ref and fb in phase. The
overlap runs from the later switch turning on to the earlier one turning
off, with upb low for the up switch and dn high for the down switch, both
at half the supply. The bench prints it as overlap_ps, and spe_ps takes the
match's current over that time and the trim's zero current over the 20 ns
reference period. The three bias outputs now drive diodes as in the model's
fixtures (nfet_01v8 of 2, 4 and 2 um by 1 um).

3. Results
----------

The table below gives the figures that changed. Every run is a ``signoff
sim -j 1 --samples 0`` run on the schematic with the cells of commit
6117b34, before on the bench of that commit and after on commit 776ea01.

=================  ==============  ==============  ==============
Figure             tt_027C_1v80    ss_125C_1v71    ff_n40C_1v89
=================  ==============  ==============  ==============
overlap_ps         433.7           583.6           344.8
spe_ps, before     -1.17           -0.25           -2.66
spe_ps, after      -2.16           -0.43           -3.87
icp_ua, both       90.93           74.48           111.41
=================  ==============  ==============  ==============

Every other figure printed the same before and after at ss_125C_1v71 and
ff_n40C_1v89. At tt_027C_1v80 memory_next_fc moved from 26.131 to
26.134 fC and memory_pct from 3.0411 to 3.0414 %. An operating point of each
deck at tt_027C_1v80 (code 9, up switch on, vctrl at 0.9 V) gives the same
pump current to eleven digits, 91.172977797 uA, with the diodes at 0.783,
0.780 and 0.783 V. The pump current therefore does not follow the other
outputs' voltages, because each output has its own mirror device on the
bias cell's gate. The diodes sit lower than the loop's cells (1.191, 0.837
and 0.848 V), so they do not show the cells' own loads either.

The overlap sets the match's share of the static error. At the largest
match of the window, 0.70 % at tt_027C_1v80 and 1.44 % at ff_n40C_1v89,
it gives 3.0 and 5.0 ps where 250 ps gave 1.7 and 3.6 ps. The detector
in this bench has neither the monitor's input stage nor the top-level wires
on ref and fb. In a probe of the pfd bench's detector and pump at
tt_027C_1v80 (code 7, vctrl at 0.9 V) these loads moved the overlap by
0.15 ps, from 426.96 to 426.81 ps.

4. CPU time
-----------

The diodes and the four measures add no analysis. The table below gives the
CPU seconds (user and system) of the runs above, and of two interleaved
pairs of the same decks run in ngspice alone, before and after. The machine
ran other simulations throughout, and its drift is larger than any
difference between the decks. The CI run of commit b2291f2 took 27, 14 and
29 s (CPU time document).

================  ===============  ===============  ====================  ====================
Corner            signoff, before  signoff, after   ngspice pairs,        ngspice pairs,
                                                    before                after
================  ===============  ===============  ====================  ====================
tt_027C_1v80      14.9             17.5             14.3, 13.8            15.1, 13.1
ss_125C_1v71      14.0             15.9             12.7, 12.6            13.2, 12.5
ff_n40C_1v89      28.9             27.9             26.2, 23.4            23.1, 23.2
================  ===============  ===============  ====================  ====================
