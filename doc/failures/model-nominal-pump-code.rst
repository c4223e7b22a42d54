Nominal pump code chosen on the DC current
==========================================

The nominal pump code of 7 was chosen while the model's pump delivered its
whole DC current per unit of phase error. With the measured charge curve the
small-signal share is 0.74 to 0.82 of the DC current, and the model bench at
code 7 read a least crossover of 1.230, 1.183 and 1.295 MHz at tt_027C_1v80,
ss_125C_1v71 and ff_n40C_1v89, under the 1.2 MHz row at ss, and a jitter
estimate of 10.09, 9.64 and 13.05 ps, over the 12 ps row at ff (model fitted
to the schematic cells).

At ff_n40C_1v89 the gain count of N = 24 is 29, which gives code 4 at a
nominal 7 or 8 and code 5 at 9 or 10. Recomputed from the loop tables and
noise densities of those runs, code 8 would still read 13.05 ps at ff, and
code 10 would widen the closed loop to 3.64 MHz against the 4 MHz row. Code
9 was estimated at a least crossover of 1.50 to 1.61 MHz, a widest closed
loop of 3.25 MHz and a jitter of 11.30 ps at ff.

The nominal code is now 9, as the reset value of the logic's code table and
of the band block's code output, and in the model's fit. The pump fixtures
measure the nominal code, so the charge curve and the shape over vctrl are
taken at 9. The model bench figures at code 9 are given in the model
document.
