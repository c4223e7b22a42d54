Monitor packets wrong or noisy with loose time-step control
===========================================================

With a 1 ns maximum step and reltol of 1e-4, the slow ramp of the delay line
was mistimed by up to 0.5 ns in about one cycle in six, which showed as charge
packets 10 % low. With a 100 ps step the outliers went, but the charge packet
still scattered by about 60 uV rms from cycle to cycle, and the integrator's
state in the packet iteration drifted away from the transistor run within a
few dozen cycles (timemon bench, tt_027C_1v80, schematic). With reltol of 3e-5
and a 200 ps step the scatter is about 4 uV at the same CPU time, and the bench
uses those settings.
