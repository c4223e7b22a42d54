.. ===========================================================================
.. cp-trim-dac-monotonic.rst      Offset trim not monotonic
.. ===========================================================================

Offset trim not monotonic
=========================

The first offset trim scaled every bit by width. The trim reference was four nfets of 0.42 to 3.36 um at 4.5 um length, the source bits were single lvt pfets of 1 to 64 um at 4 um length behind bare switches into vctrl, and the fixed sink copied the reference. The idle pump currents at tt_027C_1v80 (a pump session on the detector testbench's deck, schematic) gave 1.81, 2.86, 4.70 and 7.73 units for bits 0 to 3 against 1, 2, 4 and 8. Code -1 gave +1.26 units where -1 was meant, so the DAC was not monotonic at the carry into bit 6, and code 0 left 47 nA (3.6 units) into the filter. The trim still reached the static error row, but codes -4 and -5 gave the same error.

The trim devices run in weak inversion at about 13 nA a unit, where the kit's narrow-width threshold shift sets the current far more than the drawn width does. A bit built as one wide device therefore carried a different current density from the one-unit bit. The bare switches of the off bits also leaked into vctrl.

Every trim device is now a count of equal units (an nfet of 1 um by 9 um, an lvt pfet of 2 um by 8 um), each leg a self-cascode, and an off bit is steered into the dummy node instead of being cut off. The pump testbench sweeps every code from -64 to +63. At tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 no code falls below the code under it, the largest error of a bit against its weight is 0.014 units, and code 0 leaves 0.68, 0.78 and 0.73 units (pump bench, schematic).
