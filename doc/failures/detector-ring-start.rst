.. ===========================================================================
.. detector-ring-start.rst      Ring operating point failed at the fast cold corner
.. ===========================================================================

Ring operating point failed at the fast cold corner
===================================================

The detector testbench started each ring run from an operating point with the three ring stages held at 0, vdd and 0. At ff_n40C_1v89 every method of the operating point failed (gmin stepping, source stepping), and the transient operating point that ngspice falls back on had not finished after 8 minutes. The ring and its bias converge at once when only the first stage is held low, because the other two stages then settle to the same unbalanced state by themselves. The testbench now holds the first stage alone.
