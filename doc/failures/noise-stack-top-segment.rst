Only the top segment of the pb stack read
=========================================

The budget named the devices that act on the pfet starve bias pb as xvco.xmnp and xvco.xmpb, and read only those labels from the .noise plot at pb. Once xmnp became a stack of eight 0.3 um segments, .noise labelled each segment as a device of its own (xvco.xmnp2 to xvco.xmnp8). Only the top segment was read at pb. The seven lower ones were counted with the chain read at nd, where their noise hardly shows. At ss_125C_1v71 the seven lower segments hold about three quarters of the stack's share of the jitter power (model bench, schematic), and almost all of it was lost.

The budget now traces each named device in the netlist and takes every transistor in series with it through nets that carry only those two channels and a wire load, with the same gate. All of them are read at pb, and a segment missing from the pb plot stops the run. A unit test checks that the cell's two pb stacks give all nine devices, and another that the three segments of a test stack all reach the pb sum.
