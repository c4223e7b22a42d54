.. ===========================================================================
.. detector-alter-length.rst      Long alter line dropped by ngspice
.. ===========================================================================

Feedback waveform dropped by a long alter line
==============================================

With room for 160 cycles in the pump run, the testbench altered the
reference and feedback sources with waveforms of every edge from time zero,
about 11000 characters a line. ngspice in pipe mode dropped those lines
without a message. The feedback kept the single edge of the deck, the
detector's up output stayed on from the first reference edge, and the first
balance point read 953 fC a cycle at tt_027C_1v80 and 1224 fC at
ff_n40C_1v89 (schematic), where it reads about -1 fC. The settling check
stopped both runs.

A three-line deck with a pwl source gave the limit. An alter line of 7220
characters took effect and one of 8020 characters was dropped (ngspice-45,
pipe mode).

Every alter now leaves out the cycles already run, which is allowed because
both sources are low at every pause, and holds four spare edges beyond the
plan. Its lines stay near 1000 characters. The session refuses any command
line longer than 7000 characters, so a dropped line can no longer pass
unseen.
