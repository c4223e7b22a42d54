Tuning bench loaded the ring tap differently from the loop
===========================================================

The tuning bench loaded the ring's tap with the buffer into 250 fF and the
first divider cell held at p and mod_in high, so that the cell divided by 3
every cycle, and left out the 8 fF top-level tap wire (cw_ring). In the
loop the first cell divides by 2 at every even N and the wire is present.
At band 41 and 0.8297 V, the band and mean control voltage of the
transistor loop at tt_027C_1v80, a copy of the bench's deck read
1199.67 MHz, while the loop's ring ran at 1201.53 MHz over its four
unstepped reference cycles (loop bench, transistor run, cells of commit
aa8f3c3, schematic). The tap rose in 164 ps and fell in 149 ps against
192 ps and 172 ps in the loop.

The bench now carries cw_ring and holds p and mod_in of the first cell low.
It reads the frequency over whole pairs of periods, because the cell now
loads alternate cycles.

Attempts, each a single point at band 41 and 0.8297 V on a copy of the
bench's deck at tt_027C_1v80 (50 steps a period, 18 periods after 4
skipped edges, cells of commit aa8f3c3, schematic):

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Loads of the tap
     - Frequency
     - Against the loop
   * - First cell dividing by 3, no tap wire (before)
     - 1199.67 MHz
     - -0.15 %
   * - First cell dividing by 3, tap wire
     - 1201.61 MHz
     - +0.006 %
   * - First cell dividing by 2, tap wire (kept)
     - 1201.61 MHz
     - +0.006 %

The tap wire alone accounts for the difference. The cell's state moves the
frequency by 3 kHz, and is set as in the loop so that the period repeats
every second cycle. With the kept loads the tap rises in 193 ps and falls in
172 ps between 0.026 and 1.751 V and is high 51.9 % of the period, as in the
loop.

The sweep's two periods from the first edge read every band 0.1 to 0.7 %
slower than 2 skipped edges, 6 periods and 50 steps on the same loads
(tuning bench and a private copy with those settings, tt_027C_1v80).

With the tap wire the tap no longer swings to the rails at the top bands at
ff_n40C_1v89. Bands 60 to 63 swing 0.78 to 0.80 of the supply at the tap
(0.84 at tt_027C_1v80 and ss_125C_1v71), so the bench's floor of 0.8 stopped
the run at band 60. The floor guards against the small-swing mode of the
first cut, which moved the tap by 0.2 of the supply, and is now 0.7 (tuning
bench and a private copy without the floor, cells of commit aa8f3c3,
schematic).
