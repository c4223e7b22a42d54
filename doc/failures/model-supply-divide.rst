Model blocks failed their operating point
=========================================

The fitted filter failed its operating point with "Transient op failed, timestep too small" although it holds only a resistor and two capacitors. Its Verilog-A divided by the supply voltage to read its logic inputs, and the first Newton iterate has every node at zero, so the division gave NaN. Each compiled block now floors the supply at 0.1 V before dividing by it.
