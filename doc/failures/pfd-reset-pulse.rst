Reset pulse more than twice the intended width
==============================================

The first detector drove the pump switches straight from the six-NAND flops and stretched the reset with four inverters and MIM loads. The up and dn pulses at zero phase error were 581 ps wide (pfd bench, tt_027C_1v80, schematic) against about 250 ps intended, and removing the MIM loads alone still gave 618 ps (delay deck of the detector alone with 20 fF loads, tt_027C_1v80, schematic). Most of the width came from the flop outputs slewing into the pump gate load. Each flop output now goes through its own 3x inverter to the pump, the flop outputs see only gate loads inside the detector, and the reset delay is one NAND gate and two inverters. The pulses are now 274 ps (up) and 293 ps (dn) wide at zero phase error (pfd bench, tt_027C_1v80, schematic).
