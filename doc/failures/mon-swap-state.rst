Monitor swap leaves the integrator outside its new range
========================================================

Swap exchanges the roles of the pump's source and sink and inverts the
comparator, but the capacitor plates stay in place. Before the swap the state
at the start of a cycle lies within one discharge packet below the threshold,
and after it the state belongs within one packet above, so the first cycles
after the swap can give four or five equal bits while the state climbs back.
The reading stays within its limit because the restarted window weights those
cycles lightly, but the garbled-stream run flag trips on some intervals (packet
iteration at +37 ps, timemon bench, ss_125C_1v71, schematic). Exchanging the
plates about a buffered mid-rail node, or skipping the run check for the first
cycles after the swap, would remove it. Neither is done yet.
