Double swallow at 2400 MHz at the slow cold crossing
====================================================

At ss, -40 C and 1.71 V the divider testbench counted N + 1 for N = 23 and N = 15 at 2400 MHz input (24 and 16 in every measured period, schematic), while every ratio from 12 to 24 at N x 50 MHz counted right. As at ss_125C_1v71 before the end-of-cycle flop was widened, the window from cell 2 closes before the first cell's NAND stage can pull up. A run at the same crossing counted right for both ratios at 1600, 1800, 2000 and 2200 MHz. The ring's highest band there reaches 1549.5 MHz at the top of the control window (tuning testbench, same crossing), so the chain keeps 42 % of margin over any frequency the ring can give it at that corner. The cells are unchanged, and the 2400 MHz case at this crossing is listed as open.
