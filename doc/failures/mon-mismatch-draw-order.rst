.. ===========================================================================
.. mon-mismatch-draw-order.rst      Bench decks drew different mismatch
.. ===========================================================================

Monitor bench measured another comparator under mismatch
========================================================

ngspice draws each device's mismatch in netlist order from the run's seed, so
two decks of the same sample hold the same devices only if they list the same
instances in the same order (checked with two nfets whose order was swapped,
which exchanged their currents). The first cut's threshold deck held the
comparator alone, behind a different set of bench devices, so under mismatch
it measured a different comparator from the one in the packet and stream
decks. The packet iteration then decided with a threshold several mV away
from the transistors', which moved 30 to 127 of 256 stream bits while the
running counts stayed within 1 or 2, and on two of five samples the threshold
left the +-15 mV staircase and the bench stopped with "comparator decisions
are not one clean step" (timemon bench, tt_027C_1v80, schematic).

Every deck of a run now holds the same bench devices and then the monitor's
three cells in the order of tmon.spice, and a deck adds its own instances only
after them. The threshold deck keeps the edge cell and the pump idle and
strobes the comparator itself. A unit test compares the instance order of the
three decks. The coarse staircase covers +-60 mV in 5 mV steps, and a
threshold outside it stops the run with its own message.
