.. ===========================================================================
.. pfd-window-mim-edge.rst      Window capacitors set by their edges
.. ===========================================================================

Window capacitors set by their edge capacitance
===============================================

The fine window is the ramp time of the capacitance that its long ramp carries beyond the short ramp. With a square 1.5 um MIM capacitor as that difference, the window at coincident edges (trip times of one cycle, scratch deck, schematic) was 78 ps at tt_027C_1v80, 83 ps at ss_125C_1v71 and 65 ps at ff_n40C_1v89. The kit moves the MIM edge capacitance from 0.03 fF/um (cap low) through 0.19 to 0.35 fF/um (cap high), against 1.78 to 2.23 fF/um2 for the area, so a plate that small moves by about 26 % where a large one moves by 11 %.

All six ramp capacitors now have the same 20 um perimeter (1.2 by 8.8 um for the short ramps, 1.62 by 8.38 um for the fine and 5 by 5 um for the coarse ramps), so the edge capacitance and the edge bias give every ramp the same charge and drop out of both windows. The same scratch run then gave 88, 75 and 86 ps, and the window bench after the arbiter and time-step repairs gave 83.75, 83.75 to 86.25 and 76.25 ps (pfd bench, schematic).
