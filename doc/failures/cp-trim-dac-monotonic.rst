.. ===========================================================================
.. cp-trim-dac-monotonic.rst      Offset trim not monotonic
.. ===========================================================================

Offset trim not monotonic
=========================

The first offset trim scaled every bit by width. The trim reference was four nfets of 0.42 to 3.36 um at 4.5 um length, the source bits were single lvt pfets of 1 to 64 um at 4 um length behind bare switches into vctrl, and the fixed sink copied the reference. The idle pump currents at tt_027C_1v80 (a pump session on the detector testbench's deck, schematic) gave 1.81, 2.86, 4.70 and 7.73 units for bits 0 to 3 against 1, 2, 4 and 8. Code -1 gave +1.26 units where -1 was meant, so the DAC was not monotonic at the carry into bit 6, and code 0 left 47 nA (3.6 units) into the filter. The trim still reached the static error row, but codes -4 and -5 gave the same error.

The trim devices run in weak inversion at about 13 nA a unit, where the kit's narrow-width threshold shift sets the current far more than the drawn width does. A bit built as one wide device therefore carried a different current density from the one-unit bit. The bare switches of the off bits also leaked into vctrl.

Every trim device is now a count of equal units (an nfet of 1 um by 9 um, a pfet of 2 um by 8 um), each leg a self-cascode, and an off bit is steered into the dummy node instead of being cut off. With lvt source units this held at the three sign-off corners, but at ff_125C_1v71 code 0 left 2.56 units (37.8 nA) in the filter (pump bench, private crossing configuration, schematic). An operating point of that deck showed the lvt units in such deep weak inversion that the reference's self-cascode stood at only 171 mV, with 57 mV across its upper device, so the reference and the 64-unit bit ran their lower devices at different drain voltages (113 and 144 mV) and the bit carried 3.6 % more than the reference. The source units are now standard-threshold pfets, which leaves 0.7 nA at code 0 in the same operating point.

The pump testbench sweeps every code from -64 to +63. At tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 no code falls below the code under it, the largest error of a bit against its weight is 0.005 units, and code 0 leaves 0.044, 0.037 and 0.133 units. At the six crossings code 0 leaves at most 0.19 units, at ss_n40C_1v71 (pump bench, signoff configuration and private crossing configuration, schematic).
