Model feedback edges moved with the time step
=============================================

The first closed model loop settled to a static phase error that moved by up to 20 ps when only the maximum time step changed (20 ps to 2 ns), and cycle-to-cycle scatter reached 10 ps in a loop with no noise (N = 24, tt_027C_1v80, model fitted to the schematic). An XSPICE adc_bridge takes an analog crossing at the first time point after it, and a dac_bridge output moves only from the first time point after its event, which after an event is a tenth of the step before it, so the feedback edge reached the detector up to one step late and each pump edge was integrated over a step of 40 to 200 ps. The model's timing paths are now digital from the ring's bridge to the detector, the ring places a time point 0.2 ps after each of its edges, the detector posts an event 20 ps ahead of each pump edge, and the pump's current follows its input ramp linearly. The same start then settles to within 2 ps at steps of 10 ps, 200 ps and 2 ns, and the scatter in lock is under 1 ps.
