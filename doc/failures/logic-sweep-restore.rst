.. ===========================================================================
.. logic-sweep-restore.rst      Loss of lock after a stopped sweep
.. ===========================================================================

Loss of lock when a sweep puts the trim code back
=================================================

A sweep that stopped on its first reading (case sweep_stop, 300 ps untrimmed
error, behavioural loop at tt) returned the trim code from -64 to 63 in one
step and ended sweep mode in the same clock. The static phase error moved by
about 500 ps, the coarse window missed for more than 4 cycles of a 32-cycle
block with loss of lock no longer suspended, and the loop went through a
second band search. The trim now puts the saved code back and waits 256
reference cycles (5.1 us) before it leaves sweep mode, so loss of lock stays
suspended while the loop settles. The same wait follows a sweep that ends at
code 63, a flagged reading and a monitor timeout.
