.. ===========================================================================
.. pfd-window-truncation.rst      Window bench moved by the time step
.. ===========================================================================

Window bench moved by the time step
===================================

With ngspice's default truncation error, the window edges depended on where the time steps fell. One cycle with the feedback 70 ps late gave 58.8 ps on one side and 107.6 ps on the other, against 82.3 and 84.6 ps with a 10 ps maximum step (scratch deck, tt_027C_1v80, schematic). A truncation error factor of 1 agrees with the 10 ps run within 0.2 ps at a quarter of its cost, and factors of 1.5 and 2 were off by up to 7 ps. The pfd bench sets it as a netlist option, because an option given in the control block is lost at each reset between trials.
