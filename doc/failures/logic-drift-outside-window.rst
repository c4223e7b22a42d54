.. ===========================================================================
.. logic-drift-outside-window.rst      Lock held under the control window
.. ===========================================================================

Lock held under the control window after a band drift
======================================================

In the logic bench case drift_up_tt_n24 (loop fitted at tt_027C_1v80, N = 24)
every band is raised by 22.0 %, the largest shift of band 42 that the tuning
bench's drift run measured. The loop follows the drift down to a vctrl of
0.109 V, where the straight continuation of band 42's fitted curve still
reaches 1200 MHz. The coarse window and the feedback count never miss, so the
logic sees no loss of lock, does not search again and keeps the lock flag,
with the loop 0.34 V under the control window where the pump is not
characterised. The downward shift of 17.6 % (case drift_down_tt_n24) runs
vctrl to the upper rail, the loop slips, and the logic searches again and
locks on band 47 16.7 us after the loss.

The logic has no input that shows vctrl outside the control window, so no
fix is possible in the logic alone. The case stays in as a listed miss until
the band drift is covered by the ring or by a window comparator on vctrl.
