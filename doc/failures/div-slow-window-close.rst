Double swallow at the slow corner
=================================

At ss_125C_1v71 the chain counted N + 1 for N = 23 and N = 15 at 2400 MHz input
(divider bench, schematic). The end-of-cycle window from cell 2 closed about
100 ps before the next input edge, and the first cell's NAND stage could not
pull up in that time, so the first cell swallowed a second input period. The
slave gate of the static end-of-cycle flop was widened to 1.26 um, its output
inverter to 2.0/1.26 um, and the NAND pull-up of the first cell to 1.68 um,
after which both cases count right at that corner.
