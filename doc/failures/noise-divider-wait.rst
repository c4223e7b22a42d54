Divider run waiting for its first feedback edge
===============================================

The divider and detector session took 69 to 111 CPU seconds a corner, most of
the budget's 104 to 146 s against the 90 s aimed at. The divider starts its
count wherever the operating point leaves it, so its first feedback edge came
at 1.9 ns at ss_125C_1v71, 8.4 ns at tt_027C_1v80 and 9.9 ns at ff_n40C_1v89,
and the whole detector, pump and bias were simulated for that wait at 3 to 4
CPU seconds a nanosecond. An edge just before the 1 ns start of the search
would have meant a wait of a whole reference period. At ff_n40C_1v89 the
operating point of the whole circuit also failed gmin stepping after about
2500 iterations before source stepping found it, 24 s in all.

The divider alone now runs first, to its first feedback edge after 2 ns, and
its nets and the clock inverters' are taken a whole number of clock periods
before that edge. The main run holds them through its operating point and
releases them at 1 ps, so its feedback edge comes 2 to 2.9 ns after the start
at every corner, and the reference edge moves from 4 ns to 3 ns. With the
divider held, gmin stepping finds the operating point at ff_n40C_1v89. The
same state given as .ic made that operating point four times slower, so it is
held through the forcing sources instead. The session now takes about 50 s at
ff_n40C_1v89.
