Detector bench time step collapsed at a source edge
===================================================

The detector bench stopped with "Timestep too small" at 1.075 us (tt_027C_1v80, schematic), and the detector alone with capacitive loads stopped the same way at 165 ns. Every node was quiet before the stop, the step collapsed exactly on a breakpoint of the reference pulse, and the failing unknown was the branch current of an ideal source that drove nothing but gates (the feedback pulse source, or the hold level of the filter). Such a branch carries only gate charge near zero amperes, so its Newton test against the 1 pA current tolerance failed and each step cut made it worse. Small changes of the maximum step or the phase step moved or removed the failure, which is the mark of a numerical fault rather than a metastable flop. Each gate-only source in the bench now has a series resistor (50 Ohm on the clocks, 1 kOhm on static levels), and the unchanged detector then ran the whole sweep at tt_027C_1v80. Other benches that feed kit gates from ideal sources can meet the same failure.
