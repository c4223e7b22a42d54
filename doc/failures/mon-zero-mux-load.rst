Monitor zero reading offset from unequal input loads
====================================================

In normal operation the feedback input drove the conducting leg of the
zero-reading multiplexer and its output node, while the reference input saw
only an off leg. The feedback edge was slower by about 21 ps, and the zero
reading cannot remove a delay that exists only outside the zero mode (timemon
bench, tt_027C_1v80, schematic). A dummy multiplexer with one leg always on now
loads the reference input exactly as the feedback input is loaded.
