.. ===========================================================================
.. mon-swap-state.rst      Swap left the integrator outside its range
.. ===========================================================================

Monitor swap leaves the integrator outside its new range
========================================================

Swap exchanges the roles of the pump's source and sink and inverts the
comparator, but the capacitor plates stay in place. Before the swap the state
at the start of a cycle lies within one discharge packet below the threshold,
and after it the state belongs within one packet above. The first cycles after
the swap therefore gave four or five equal bits while the state climbed back,
and the run flag was set on healthy readings (2 of 20 readings at
tt_027C_1v80 and 1 at ss_125C_1v71, packet iteration of the timemon bench,
schematic). The reading itself stayed within its limit, because the restarted
window weights those cycles lightly.

The edge cell now kicks the state across. When the retimed swap rises, 30.6 ns
into the last unswapped cycle, the pump's new discharge side is switched on
until the next cycle opens, which adds about 0.95 of a discharge packet (93.8 mV
against 96 mV at tt_027C_1v80). The state then starts the first swapped cycle
inside its new range. The run flag was left as strict as it was. With the kick
no healthy reading is flagged, and the transistor stream of the timemon bench
shows no run longer than two bits across the swap.
