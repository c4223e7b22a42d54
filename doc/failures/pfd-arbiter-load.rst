.. ===========================================================================
.. pfd-arbiter-load.rst      Window arbiter favoured its unloaded side
.. ===========================================================================

Window arbiter favoured its unloaded side
=========================================

Each window side is decided by a pair of cross-coupled NAND gates. Only one of the two outputs went on to the result gate, so the other side pulled down faster. With the feedback edge 70 ps late at tt_027C_1v80, the feedback's short ramp tripped 10.6 ps before the reference's fine ramp, yet the arbiter gave the reference side and the fine flag stayed low (scratch deck, schematic). Both arbiter outputs now drive an equal inverter, and the two sides read within 2.5 ps of each other at every corner.
