Current-limited window delay lost its current
=============================================

A corner-stable window delay was tried with a MIM capacitor discharged by a mirror of a local beta multiplier. With the switch above the current source, charge sharing with the large source drain set most of the delay, and the fine delay spread from 52 to 98 ps over tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 (delay deck of the detector alone with capacitive loads, schematic). With the current source above the switch, each edge pulled charge out of the mirror gate node through the gate-source capacitance, and the mirror gate settled about 180 mV under its operating point, so the ramp ran at a quarter of its design current. The delay cells were therefore not placed in the detector. A working version needs the mirror gate held by a low-impedance replica or a much larger capacitor, and a ramp node whose parasitic capacitance is small against its MIM capacitor.
