.. ===========================================================================
.. noise-divider-path-clock.rst      Divider path deck driven unlike the loop
.. ===========================================================================

Divider path deck driven unlike the loop
========================================

The jitter budget's divider path deck clocked the divider from a 30 ps pulse
through two inverter copies, and loaded ref and fb with the detector alone.
The design review (section 5, bench stimuli against the loop) found the
clock's edges at 113 and 51 ps against the ring tap's 192 and 172 ps, and fb
and ref rising in 179 and 149 ps against 285 and 283 ps in the loop. Timing
noise goes with the inverse of the slope, so the path's share could read
low.

The deck is now clocked by the divider bench's copy of the ring's tap (the
ring's output inverter behind a sine, with the buffer into 250 fF and the
tap wires), and ref and fb carry the copy of the monitor's input devices
and the 5 fF top-level wires that the model fit's detector fixtures use. The
start run of the divider alone takes the same clock, so its state still
fits the main run.

The effect is listed below, from two runs of the budget as a command at
tt_027C_1v80 with the same loop values (band 41, 0.8184 V, 314.7 MHz/V and
the design loop), before and after the change (scratch runs on the cells
of commit 6117b34, schematic). Edge times run from 10 to 90 % of 0 to vdd.

=================================  ===============  ===============
Figure                             Before           After
=================================  ===============  ===============
divider clock rise and fall (ps)   110 and 54       207 and 164
fb rise at the detector (ps)       177              283
ref rise at the detector (ps)      147              287
divider, PFD, reference path (ps)  0.1530           0.1605
jitter_ps                          8.289            8.289
divider and detector CPU (s)       23.4             19.0
=================================  ===============  ===============

The path's share rose by 4.9 % and stays under 0.25 ps at every corner in
the model bench (noise document, section 4), so the total does not move.
The sine source has no breakpoints, which saves more time than the copied
devices cost.
