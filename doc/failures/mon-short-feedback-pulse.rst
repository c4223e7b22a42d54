.. ===========================================================================
.. mon-short-feedback-pulse.rst      Delay ramp cut short by the feedback pulse
.. ===========================================================================

Monitor delay ramp stopped when the feedback pulse fell
=======================================================

The delay ramp in tmon_edge ran while the selected input (fsel) was high and
win was low, and it was precharged again as soon as fsel fell. The divider's
feedback pulse is high for one clk2 period, 4 + 2 n1 + n0 ring periods, which
is 3.33 ns at N = 24 and 1200 MHz. The ramp needs about 4 ns to reach the
reference ramp, so at N = 24 it never crossed. The charge then ran until the
reference ramp's precharge tripped the crossing comparator, 12.7 ns after the
feedback edge, every bit was 1 and the integrator climbed about 9 mV a cycle,
so every reading would set the run flag and freeze the trim. Every monitor
and detector bench drove fb high for 10 ns, so none of them showed it.

The case was reproduced on the unchanged cells with the timemon bench's
stream deck driven by N = 24's pulse (8 cycles at 150 ps, tt_027C_1v80,
schematic, cells of commit aa8f3c3), which gave the figures below.

=====================  =============================================
Figure                 Value
=====================  =============================================
dx at its lowest       1.529 V, against vh at 1.440 V
charge interval        12.26 ns in every cycle
bits                   8 of 8 set
integrator drift       +9.1 to +9.2 mV a cycle
=====================  =============================================

Fix
---

A flop now starts the ramp on the rising edge of fsel and holds it until win
or presetr clears the flop, whatever fsel does after. Its master is set
while fsel is low and cleared by the same reset, so a pulse that is still
high when win falls cannot start a second ramp. The second feedback edge of
a cycle falls inside win and is ignored, as before. Every bench that takes
fb now drives it with the divider's own pulse, N = 24's on most cycles and
N = 15's (7 ring periods, 9.33 ns, the longest) on three normal cycles of
each swap state in the packet run, and the timemon bench prints the shift of
the charge interval between the two (pulse_shift_ps, row
monitor_pulse_shift).

Attempts
--------

Both attempts were run at tt_027C_1v80 on the schematic.

#. Flop cleared by stop, win or presetr, so that the ramp stopped right after
   its crossing. The charge lasted 5.05 ns and ended 5.52 ns after the
   feedback edge, error_ps read 2.50 ps, and the charge interval moved by
   +0.42 and -0.27 ps from N = 24's pulse to N = 15's in the two swap states
   (timemon bench). The stream took 100 290 accepted time points against
   88 904 on the cells of commit aa8f3c3 (timemon_stream bench). Of the added
   points, about 46 a cycle sit at the two falling edges of the N = 24 pulse,
   which no longer meet a reference edge, and about 9 at the ramp's stop
   after the crossing.
#. Flop cleared by win or presetr only, so that the ramp runs on after the
   crossing until win, as it did with a 10 ns pulse, with both ramps
   precharged in one window (note "Monitor delay followed the supply between
   the two ramp releases"). In 14-cycle stream probes run alone in ngspice,
   this version took 49 093 Newton iterations, against 50 867 with the stop
   reset and 44 182 on the cells of commit aa8f3c3 with a 10 ns pulse. With a
   10 ns pulse it took 45 947. This version is kept (commit 880c8b0).

The N = 24 pulse alone adds about 7 % of iterations, because its falling
edges are two more switching events in each cycle, and the flop adds about
4 % of iterations and 23 devices. Both monitor benches take about 10 % more
time points than before, and their CPU time before and after the change is
given in the monitor reading document, section 6.
