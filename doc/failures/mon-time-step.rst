Monitor packets wrong with a 1 ns maximum time step
===================================================

With a 1 ns maximum step and reltol of 1e-4, the slow ramp of the delay line
was mistimed by up to 0.5 ns in about one cycle in six, which showed as charge
packets 10 % low. The averages looked right, so only the per-cycle tables
showed it (timemon bench, tt_027C_1v80, schematic). The bench now limits the
step to 100 ps.
