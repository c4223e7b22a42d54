.. ===========================================================================
.. detector-settling-check.rst      Settling check stopped the balance at code 9
.. ===========================================================================

Settling check stopped the pump balance at the nominal pump code
================================================================

At pump code 9 the detector testbench stopped in mismatch sample 5 at
tt_027C_1v80 (schematic) at its check that the pump had settled after enable.
Two adjacent cycles at -20 ps gave -4.33 and -4.43 fC against a limit of
0.1 fC. With one more settling cycle the first offset passed, but the widened
offset at +30 ps then gave -0.46 and -0.34 fC on its last two cycles. The
testbench was kept at code 7 while the cause was open.

The cause was found in a run of the same sample's pump deck (code 9, trim
code 0, vctrl at vmid) with the feedback held at +32 ps for 15 cycles after
enable, once at the testbench's reltol of 1e-4 and once at 1e-5. The
charges of cycles 2 to 15 are summarized below.

=========  ===================  ======================  ======  =======
reltol     Charge, fC           Largest step between    CPU s   Points
                                adjacent cycles, fC
=========  ===================  ======================  ======  =======
1e-4       -0.308 to -0.136     0.103                   229     4316
1e-5       -0.233 to -0.225     0.007                   405     10448
=========  ===================  ======================  ======  =======

At reltol 1e-5 the pump settles by the second cycle after enable, and every
later cycle lies within 0.007 fC of its neighbours. The spread at 1e-4
therefore comes from the simulator's step control, not from the pump, and a
check on two single cycles at that tolerance can fail on any pair. At code 7
the checked pairs came within 0.08 fC of each other in the runs recorded, so the check
passed there. The scatter is also
seen in the edge times at the ref and fb nets, which move by up to 1 ps from
one run to another when only the time steps differ.

Two effects with a period of two reference cycles were ruled out. The
monitor is held in preset in the pump deck, where its half-rate flop stays
low (below 6 mV in both runs) and its reference ramps run on every edge. The
detector's window servo, once it has settled from its preset, steps its
control voltage by 2.4 to 2.8 mV on every second reference edge, in both
runs alike, but at reltol 1e-5 the charge does not follow it.

The pump balance now runs in one transient, which pauses while each group of
cycles is read. An offset is taken once its last two cycles agree within
0.1 fC, and up to three more cycles are added at that offset until they do.
A widened offset is read in the same transient after one settling cycle, in
place of a second run from enable.

The first run of sample 5 on that rule stopped at its widened offset
(+30 ps), where six cycles gave -0.567, -0.398, -0.511, -0.358, -0.491 and
-0.328 fC, alternating by about 0.14 fC from one cycle to the next for as
long as the run went on. An offset whose last cycle agrees with the one two
cycles before is now read as the mean of its last two cycles. Sample 5 then
read -0.454 fC at +30 ps after three cycles, and the other runs at code 9
did not meet that case, so their figures stand. The testbench runs at code 9
again.

A single cycle at reltol 1e-4 still carries up to about 0.07 fC of scatter,
which is about 1 ps of static error at code 9 for the points read on one
cycle. Reading every point at 1e-5 would remove it at 1.8 times the CPU time
of the pump runs.
