Divider miscounts at 2400 MHz input
===================================

The first chain counted 24 for N = 23 and 16 for N = 15 at 2400 MHz input
(divider bench, tt_027C_1v80, schematic). The end-of-cycle signal from cell 2
reached the first cell about 410 ps after the input edge, against a 417 ps
period, because it passed two clock inverters, the slave gate and two output
inverters before a NOR stage with three series pfets. The TSPC end-of-cycle
output also dipped low after every clock edge while its second stage was still
precharged. The mod nets were made active high, the slave of the end-of-cycle
flop in the static cell is clocked from in and ckb, the first cell samples
mod_in with a NAND stage, and its mod_out pull-up is cut while the clock is
high so that the dip cannot reach the swallow stage.
