.. ===========================================================================
.. logic-gain-reference.rst      Loop bandwidth too wide at gain reference 22
.. ===========================================================================

Loop bandwidth too wide at a gain reference of 22
=================================================

The first reset value of GAIN_REFERENCE was 22, the gain count expected at a
Kvco/f of 0.29 per volt with the nominal pump code of 7. That pair was taken
from the first cut's tuning, and it set the crossover near 2.2 MHz before
the spread of the fitted cells was known. With the codes that the logic sets
from its count, the loop model fitted to the schematic cells gave crossovers
of 2.24 to 2.71 MHz and a widest closed loop of 5.02 MHz over N = 12 to 24 at
tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, over the 4 MHz row.

The pump code is proportional to GAIN_REFERENCE, so the crossover scales with
it. A reference of 15 puts the crossover near 1.6 MHz for a Kvco/f of 0.2 per
volt, and the same fits give 1.54 to 2.00 MHz, at most 3.31 MHz closed loop
and at least 57.2 deg of margin. The reset value is now 15. A reference of 14
was rejected because the ff codes fall to 2 at N = 12 and 13, which leaves
56.1 deg of margin.
