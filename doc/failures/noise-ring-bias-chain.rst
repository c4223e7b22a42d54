Ring bias chain sets the jitter
===============================

The first whole budget estimated 59.0 ps at tt_027C_1v80, 61.6 ps at ss_125C_1v71 and 54.2 ps at ff_n40C_1v89 (schematic, design loop values), against 12 ps. The ring's own stages gave 6.4 to 8.7 ps and every other source under 1 ps. The rest comes from flicker noise in the mirrors that set the ring's starve current: the nd diode xmnd and the pb mirror xmnp (1 by 0.3 um each), the floor-current mirror xmbd and xmbm, and the bias cell's beta multiplier. Their noise moves the current of all three stages at once, so it acts on the frequency directly, and the loop suppresses it only below its crossover. No fix is made yet. The chain needs about 16 dB less noise: much larger gate area in those mirrors, fewer mirror stages between vctrl and the starve devices, and a low-pass filter on the floor current, which does not carry vctrl.
