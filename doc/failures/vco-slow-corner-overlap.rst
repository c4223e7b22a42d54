Range 3 overlap below the row at the slow corner
================================================

With a floor current of 3x ibias, the tuning testbench at ss_125C_1v71 gave an overlap of 17 % at band 55, under the 20 % row. In range 3 the ring runs close to its unstarved speed at that corner, so the control voltage moves the frequency by only about 4 % over the window and one capacitor step nearly covers it. The floor mirror was reduced to 2.5x ibias, which raises the share of the V-to-I current, and the overlap at that corner rose to 46 %. Kvco at 1200 MHz rose with it, to about 350 MHz/V at tt_027C_1v80.
