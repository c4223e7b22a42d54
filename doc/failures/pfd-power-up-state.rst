.. ===========================================================================
.. pfd-power-up-state.rst      Loop start from the detector's power-up state
.. ===========================================================================

Loop start from the detector's power-up state
=============================================

The first transistor loop at tt_027C_1v80 pulled vctrl from 0.94 V to 0.39 V before its first reference edge and slipped a whole reference period within five cycles. A private run of the whole top level (every block on transistors, band 41, N = 24, vctrl started at 0.942 V, which is 50 mV above its lock value, tt_027C_1v80, schematic, first 100 ns) shows the cause with the first detector and the loop bench's timing.

The feedback output is high at the start, and the transient's initial operating point leaves the feedback flop set while the reference flop is clear. A reset needs both flops set, so the pump sinks its full current from t = 0 until the first reference edge at 17.0 ns, and vctrl falls to 0.41 V. That reference edge then only completes the reset of the stale state, and the real feedback edge 0.83 ns later sets the feedback flop again. It is matched by nothing until the next reference edge, so a 19 ns down pulse follows and holds vctrl at the pump's compliance near 0.30 V. C1 loses 43 mV in the first 37 ns, and the feedback falls behind by 0.83, 3.2, 5.6 and 7.9 ns over the first four cycles.

The detector now has an input en that holds both flops clear, and with them the result flops of the lock windows. The sequencer raises en on a falling reference edge, half a period before the next rising edge, so the first pulse carries the sign and width of the phase error whichever edge leads. The same run with en raised 0.2 ns after the falling reference edge at 6.1 ns gives an up pulse of 1.29 ns and a down pulse of 0.43 ns for a feedback edge 0.85 ns late, vctrl stays between 0.91 and 1.00 V, C1 stays within 3 mV of its start, and the phase error over the first five cycles is 850, 417, -1, -341 and -599 ps as the ring's 50 mV frequency offset is pulled in. The loop bench still drives en high from t = 0 and will start from the same stale state until it raises en this way.
