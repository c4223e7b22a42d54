Long starve diode loses its ratio over the corners
==================================================

To cut its flicker, the nd diode was first made a single 63 by 3 um device at 420 uA. Its threshold sits about 0.1 V under that of the 0.3 um starve devices, so the starve current grew faster than the diode current and the ratio moved with the corner. Against one 8 by 0.3 um starve device at 0.4 V drain, the current ratio was 0.675 at tt_027C_1v80, 0.729 at ss_125C_1v71 and 0.603 at ff_n40C_1v89 (operating point, schematic). With that diode, and the degenerated legs of the note on leg degeneration, the tuning bench at tt_027C_1v80 gave Kvco/f up to 0.55 per volt, and the ring at ss_125C_1v71 reached 1200 MHz only in band 50, in range 3, at 105 MHz/V (ring session of the noise budget, schematic).

The nd diode and the pb mirror are now stacks of eight 0.3 um segments. A stack keeps the threshold of the starve devices, and its ratio stays at 0.678 to 0.682 over the three corners. The kit's model also gives a stack less flicker than a single long device of similar gate area, 18 nV/rtHz at 10 kHz on the gate for eight 103 um segments (247 um2) against 34 nV/rtHz for the 63 by 3 um device (189 um2), both at 420 uA and tt_027C_1v80.
