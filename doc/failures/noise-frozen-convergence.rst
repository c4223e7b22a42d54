Slow operating points at frozen states
======================================

The first complete budget at tt_027C_1v80 took 215 CPU seconds against about 90, and the divider and detector session alone 351 s at ff_n40C_1v89. Each frozen operating point held only the gate's own nodes. Latches, keepers and the detector's window bias with its start-up were left free, and those points took 350 to 1500 Newton iterations with gmin stepping, twice over, because each .noise solves its operating point again. Every net of the divider, detector, pump and bias cells, down through their gates, is now held at its value at the crossing through a 1 Ohm noiseless resistor in place of 1 mOhm, except the stack nets of the gate that drives the edge, so that the noise of its lower devices still reaches the node. Those points take 7 to 20 iterations at ff_n40C_1v89. The ring's frozen points hold the ring, tap, buffer, divider-load and bias nodes in the same way. The pump and bias nets are released for their own noise, and the bias chain's nets for theirs.
