.. ===========================================================================
.. detector-balance-curvature.rst      Static phase error extrapolated from two offsets
.. ===========================================================================

Static phase error extrapolated from two offsets
================================================

The first detector testbench fitted a line through the net pump charge at -20 and +20 ps at trim code 0, and moved its zero by the idle trim current of each other code. The charge is not linear in the offset. It rises by about 50 to 60 uA within 20 ps of zero and by about 75 uA further out (tt_027C_1v80, schematic, offsets from -82 to +82 ps). The line therefore put the zero at code 10 5.5 ps early, 66 ps away from the measured points, and even near zero it ran 0.13 fC under the charge, which left 2.8 ps between the zero predicted at the trimmed code and the zero of its own lock run. The balance now reads three offsets (-20, 0 and +20 ps), adds two more about the zero of code 0 when it falls outside them, and interpolates piecewise. The lock run at the trimmed code measures the zero once more. At tt the two then agree within 0.06 ps.
