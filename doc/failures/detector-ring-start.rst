.. ===========================================================================
.. detector-ring-start.rst      Ring operating point failed at the fast cold corner
.. ===========================================================================

Ring operating point failed at the fast cold corner
===================================================

The detector testbench started each ring run from an operating point with the three ring stages held at 0, vdd and 0. At ff_n40C_1v89 every method of the operating point failed (gmin stepping, source stepping), and the transient operating point that ngspice falls back on had not finished after 8 minutes. The ring and its bias converge at once when only the first stage is held low, because the other two stages then settle to the same unbalanced state by themselves. The testbench now holds the first stage alone.

The ring log of the run at commit aa8f3c3 shows that the operating point with the first stage held also failed at ff_n40C_1v89 (gmin and source stepping), and that the 3 ns transient fallback set since then ended it with the ring's floor 0.149 V low. No stage is held now, and each run starts from the ring's balanced DC solution (failure note "Ring gain read on an unsettled floor at the fast cold corner").
