.. ===========================================================================
.. pump-crossing-misses.rst      Pump rows missed at two crossings
.. ===========================================================================

Pump match and hold settling missed at the crossings
====================================================

The pump bench at the crossings (private crossing configuration, schematic,
cells of commit 41e2ae4, pump code 7) met every row but two. At ff, 125 C
and 1.71 V with res and cap low, the up and down currents differ by 5.27 %
of Icp over the control window against the 5 % of pump_match, where the
sign-off corners give 2.70 to 3.22 % and the skewed corners 2.62 and
4.08 %. At ss, -40 C and 1.71 V with res and cap high, the filter settles
from the upper to the lower hold tap in 1005 ns against the 1000 ns of
hold_settle, where the other crossings give 436 to 789 ns.

The hold settling is the filter's capacitance charged through the hold
switches, and at this crossing the capacitors are high and the switches slow
and cold. A probe deck that runs the bench's hold step at ss_n40C_1v71 gives
1004.8 ns with the bias cell and 525.9 ns with vmid held by an ideal source
at the buffer's own level, so about half of the time is the mid-rail
buffer's recovery. In a probe copy of the bias cell with the buffer's
level-shift devices twice as wide (xmb_ps w=4, xmb_ns w=1) the step settles
in 822.2 ns, and vmid rises by 13 mV. The bias cell was not changed.

At the nominal code 9 the match at fast and hot is 5.23 % (5.61 % at code 3).
Its cause and a proposed fix are in the failure note on the pump match lost
at fast, hot and low supply. With that fix in the cell (self-cascoded
mirrors, class-AB dummy buffer) the match holds at every crossing, at most
2.16 % (crossings document, section 2), so crossing_pump_match has left
signoff/pending. The hold settling miss stays listed (crossing_hold_settle),
at 1005.9 ns on commit 6fe0c11.
