Wide starve devices stall range 0 at the fast cold corner
=========================================================

With the open bank plates parked at avdd, band 15 still failed at ff_n40C_1v89. At vctrl 0.45 V the three ring nodes settled together at 0.80 V within 5 ns and the ring stopped, and at 1.44 V the period had not settled by the end of the run. The 32 and 16 um starve devices put a large drain capacitance on each stage supply node, which the small range-0 current recharges slowly, while the open bank leaves little load on the ring nodes. The starve devices were halved to 16 and 8 um, with the mirror diodes halved to keep the 1:8 ratio, and band 15 then ran at 393 to 589 MHz at that corner.
