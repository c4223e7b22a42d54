Top range boundary fails at the temperature crossings
=====================================================

The tuning testbench at the crossings of the specification's ranges (schematic) missed two rows at the boundary between bands 47 and 48, where the range bits step from range 2 with the bank open to range 3 with the bank closed. At ff, 125 C and 1.71 V the centre of band 48 ran at 1734.0 MHz against 1747.7 MHz for band 47, one band order error. At ss, -40 C and 1.71 V the two bands overlapped by 17.2 % of a band's span, under the 20 % row. The three corners of the sign-off configuration pass at that boundary, with centre ratios of 1.013 at ss_125C_1v71, 1.100 at tt_027C_1v80 and 1.153 at ff_n40C_1v89.

The ratio of the band 48 centre to the band 47 centre falls from 1.18 cold to 0.99 hot, while the rows allow only 1.0 to about 1.2 at 1.71 V. Two effects add up. The bank's MOS capacitors spend more of each cycle in inversion as the threshold falls with temperature, so the bank ratio in range 2 rises from 1.30 at ss -40 C to 1.40 at ff 125 C. The range 3 current step compresses when hot, because the ring is close to its unstarved speed and the pb mirror leaves saturation (pb at 0.36 V at ff, 125 C and 1.71 V, where the pfet starve current steps by 1.74 instead of 2.25), so the range step falls from 1.54 to 1.39.

Three changes were tried with the testbench's code on the boundary bands alone, at both crossings. Wider nfet starve devices and mirror (8 to 12 um) left the hot ratio at 0.994 and cut the cold overlap to 14.2 %. Both starve sides 1.5 times wider raised the cold overlap to 29 % but broke the band order at all three boundaries when hot (ratios 0.977 to 0.993). A bank of MIM capacitors, which has no threshold in it, needs a unit near 0.35 fF, and the smallest MIM unit (1 by 1 um) gave a bank ratio of about 2.7 and broke the band order everywhere. The cell is unchanged, and the case is listed as open until the ring is redrawn and its bands are sized on the extracted netlist.

The quiet bias chain widens the spread. The whole tuning bench at the two crossings (schematic) gives a band 48 to band 47 centre ratio of 1.274 at ss, -40 C and 1.71 V, with 13.2 % overlap, and 0.971 at ff, 125 C and 1.71 V, with one band order error. Range 3 has a larger leg than in the first cut, to keep band 48 above band 47 at ss_125C_1v71, and at ff, 125 C and 1.71 V the top of range 3 runs out of headroom. There leg 3 has 0.36 V across it against 0.43 V of saturation, and the xmnp stack is in triode with pb at 0.33 V (operating point at band 48 and 1.0 V on vctrl, schematic). Range legs and pd diode 5/3 wider gave a ratio of 0.963 hot and 14.5 % overlap cold. The case stays open for the band sizing on the extracted ring.
