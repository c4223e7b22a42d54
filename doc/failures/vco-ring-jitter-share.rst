Ring share of the jitter over its 8 ps budget
=============================================

The ring's share of the jitter budget is 8 ps. With the quiet bias chain it was 8.07, 8.19 and 9.16 ps at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, against 59.0, 61.6 and 54.2 ps in the first cut, and the whole estimate 8.15, 8.25 and 9.25 ps against the 12 ps row (noise budget as a command bench with the design loop values, schematic). The bias chain gave 4.77, 5.15 and 4.43 ps of it.

That budget summed the flicker of the chain's devices before it carried the sum as one power law, and it read only the top segment of the xmnp stack at pb (failure notes "Bias chain flicker carried as one power law" and "Only the top segment of the pb stack read"). Carried device by device, with all of xmnp at pb, the chain gave 3.87, 4.54 and 3.28 ps and the ring 7.6, 7.8 and 8.7 ps in the same runs, and a dense .noise sweep gave the same chain figures within 0.02 ps. Of the ring's own stages, thermal noise gave 3.68, 4.24 and 3.94 ps and flicker 5.37, 4.76 and 6.98 ps. At ff_n40C_1v89 the flicker of the nfet starve devices xns1 to xns3 alone was 6.2 ps, so no bias chain can bring the ring under 8 ps there.

With the mended budget, the model bench gives 8.76, 8.06 and 11.41 ps for the ring and 8.83, 8.11 and 11.48 ps in all (fitted loop at N = 24, schematic), so the 12 ps row is met at every corner while the ring stays over its own 8 ps share. The margin at ff_n40C_1v89 rests on the fitted crossover of 1.80 MHz there. The same densities with a crossover of 1.40 MHz give 13.8 ps.

Two attempts were made.

1. The bias chain as it now stands, with the figures above.
2. Starve nfets made of two 0.3 um segments in series. At 16 um a segment, the core flicker at tt_027C_1v80 fell from 5.7 to 3.9 ps, but the lowest band at ff_n40C_1v89 rose to 479 MHz and one band order error appeared there (tuning bench, schematic). At 11.3 um a segment, the tuning bench gave two band order errors and a top of 1730 MHz at ss_125C_1v71, 1200 MHz only in range 3 at 114 MHz/V there, and Kvco/f of 0.41 per volt at 1200 MHz at ff_n40C_1v89. The change was not kept, because the starve devices set the band plan, which is to be sized again on the extracted ring.
