.. ===========================================================================
.. pump-crossing-misses.rst      Pump rows missed at two crossings
.. ===========================================================================

Pump match and hold settling missed at the crossings
====================================================

The pump bench at the crossings (private crossing configuration, schematic,
cells of commit 41e2ae4) met every row but two. At ff, 125 C and 1.71 V with
res and cap low, the up and down currents differ by 5.27 % of Icp over the
control window against the 5 % of pump_match, where the sign-off corners
give 2.70 to 3.22 % and the skewed corners 2.62 and 4.08 %. At ss, -40 C and
1.71 V with res and cap high, the filter settles from the upper to the lower
hold tap in 1005 ns against the 1000 ns of hold_settle, where the other
crossings give 436 to 789 ns.

The hold settling is the filter's capacitance charged through the hold
switches, and at this crossing the capacitors are high and the switches slow
and cold; the share of each in the 1005 ns was not measured. The device in
the main current arrays that parts the up and down currents at fast and hot
has not been traced. Neither cell was
changed for these two cases, and both are listed in signoff/pending
(crossing_pump_match and crossing_hold_settle).
