Enable step leaves the first periods long
=========================================

Starting the ring with a step on en made the mirror chain (pd, nd, pb) settle for several nanoseconds, so the first periods ran up to 15 % long and short runs at the slow corner ended with too few settled edges. The tuning testbench now holds en high and starts each run from an operating point with the ring nodes held at 0, vdd and 0, so the bias has settled when the ring is released.
