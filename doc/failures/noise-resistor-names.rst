Kit resistor noise left out of the device sums
==============================================

At ff_n40C_1v89 the new check that the device totals add up to the output noise failed on the ring's bias chain, by about 5 % at 25 MHz. The budget read MOSFET noise from vectors named onoise.m.PATH with components after a dot, but the kit's res_high_po writes onoise_r.PATH.SEGMENT with components after an underscore (_1overf and _thermal). The resistors, the ring's 45 kOhm V-to-I degeneration among them, were missing, with their flicker noise. Both naming styles are now read, and every noise plot must add up within 1 %.
