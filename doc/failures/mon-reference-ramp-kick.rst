.. ===========================================================================
.. mon-reference-ramp-kick.rst      Reference ramp kicked the delay ramp
.. ===========================================================================

Monitor reference ramp ended where early delay ramps start
==========================================================

The reference ramp that sets the monitor's delay first ran over the reference
low time at the end of each cycle, from 30 to 40 ns. Its end therefore fell
on the rising edge that opens the next cycle, within a few hundred ps of the
feedback edge that starts the delay ramp. Switching the reference sink off
disturbed the gate that both sinks share, and a delay ramp caught more or
less of that disturbance depending on how early its feedback edge came. The
delay grew by about 15 ps over the 800 ps range, a gain error of 2.2 % and a
reading error of 10.75 ps at tt_027C_1v80 (timemon bench, schematic).

The reference ramp now runs over the reference high time from 20 to 30 ns and
holds its level for 10 ns before any delay ramp starts. The charge interval
then moved by 400.5 and 399.0 ps for the two 400 ps steps of the interval at
tt_027C_1v80 (stream deck of the bench run by hand, schematic).
