.. ===========================================================================
.. logic-sweep-lock-flag.rst      Lock flag held through a trim sweep
.. ===========================================================================

Lock flag held high through a trim sweep
========================================

The first sweep mode masked the fine window by letting the lock flag stand
while fine_ok was low. In the logic bench (cases sweep_full and sweep_stop,
behavioural loop at tt) the flag was high in cycles whose phase error reached
194 ps (sweep_full) and 413 ps (sweep_stop), around the jumps of the trim code
at the start and end of the sweep, so the flag claimed lock with the error far
outside 100 ps. The sweep moves the error on purpose, so the lock flag is now
held low for the whole of a sweep, and fine_ok has no effect on it there. After
the sweep the flag rises again after 32 cycles of fine_ok, as after any other
miss.
