.. ===========================================================================
.. detector-code-change.rst      Pump code changed inside a balance run
.. ===========================================================================

Pump code changed inside a balance run
======================================

The first window grid set each pump code in the one paused balance run,
between groups of cycles. After a step from code 9 to code 3 at trim code 0
with the feedback held at -3.28 ps, the net charge was 10.0 fC on the cycle
of the step and then 1.7, 6.8, 10.3, 12.2 and 13.3 fC, and it still read
5.4 fC sixty cycles (1.2 us) later (tt_027C_1v80, schematic, cells of commit
aa8f3c3). A run started at code 3 from its own operating point reads 1.1 to
1.3 fC at the same offset from its first cycle on. The settling check
stopped the first grid run at that code.

The slow node is the gate of the trim reference (tref in cells/cp.spice),
which carries the gates of 64 diode units and 127 source units of 2 by 8 um
and is fed by about Icp/88, 0.34 uA at code 3. At the step it still holds
code 9's bias, so the source half of the trim DAC delivers code 9's unit
current against a fixed sink that follows ibias at once. In the same run tref
rose by only 6 mV in the first twelve cycles after the step. The pump's other
bias nodes (pdiode and ibias) returned to within 1 mV in about 45 cycles.

The testbench now gives each pump code a transient of its own in the same
ngspice session, started from an operating point at that code. This costs
an operating point and the enable lead-in of four edges a code, and no
netlist is parsed again.

The same tail follows every change of the pump code in the chip, after the
gain count and after each write of N, so the loop runs on a trim offset of
several femtocoulombs a cycle for microseconds after such a change. That is
a finding for the pump itself and is not repaired here.
