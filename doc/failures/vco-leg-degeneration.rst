Degenerated range legs starve the top range at the slow corner
==============================================================

Source resistors under the pd diode and each range leg, dropping 0.2 V at the lock current, cut the pd diode's share of the jitter budget from 2.6 to 1.6 ps, resistor included (ring session of the noise budget at tt_027C_1v80, schematic). The drop grows with the leg current, and at the top of range 3 it took the headroom that the legs need. At ss_125C_1v71, band 63 and 1.26 V on vctrl, leg 3 had 0.14 V across it against 0.38 V of saturation, and nd stopped at 1.12 V against 1.21 V in the first cut (operating point, schematic). The tuning bench at that corner, with the long diode of the note on the diode ratio still in place, gave 1687 MHz at the top against 1812 MHz, with one band order error.

The resistors were removed. The pd diode and the legs are pfet_01v8_lvt without degeneration, which keeps sum high enough for the degenerated floor mirror, and the leg switches are 6 to 12 times their first-cut width for the larger leg currents. The wider switches raised the top at ss_125C_1v71 from 1790 to 1834 MHz (tuning bench, schematic).
