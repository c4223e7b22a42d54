.. ===========================================================================
.. mon-supply-release.rst      Ramp releases 20 ns apart on dvdd
.. ===========================================================================

Monitor delay followed the supply between the two ramp releases
===============================================================

Both ramps of the delay start from dvdd. The reference ramp left its
precharge on the reference edge 20 ns into the previous cycle, while the
delay ramp was held at dvdd until its own start on the feedback edge. A
difference of dvdd between the two instants moved the crossing by the ramp's
slope. Every bench and the loop bench's transistor run feed dvdd from an
ideal source, so no run showed it, but on the chip dvdd carries the
switching of the divider, the detector and the logic, all of it on the
reference edges.

A stream probe stepped dvdd by 1 mV over the delay ramp's release in every
other pair of cycles (14 cycles at 150 ps, tt_027C_1v80, schematic). On the
cells of commit aa8f3c3 with a 10 ns feedback pulse the delay moved by
11.8 ps per mV. With the ramp hold flop of the note "Monitor delay ramp
stopped when the feedback pulse fell" it moved 11.9 ps per mV, so the flop
alone does not help.

Fix
---

The delay ramp's precharge device now has the same size and the same gate
(rpreb) as the reference ramp's, so both ramps are precharged from 10 to
20 ns and leave dvdd on the same reference edge. The delay ramp's capacitor
then floats until its ramp starts. The probe gave -0.53 ps per mV with the
flop cleared at the crossing and -0.14 ps per mV with the flop cleared by
win, which is within the probe's scatter of about 0.5 ps. What remains is
the supply's effect on the gate delays and the comparator, which the zero
reading shares. The delay after the feedback edge fell from 5.52 ns with the
first attempt of that note to 5.25 ns at commit 880c8b0 (timemon bench,
tt_027C_1v80, schematic), and the density stays between 0.39 and 0.55 at
every corner, sample and crossing that was run.
