Divider run stopped too early or too late
=========================================

The divider and detector transient first stopped once the time passed 5 ns and dn was high. At ss_125C_1v71 the first feedback edge came at 1.9 ns, before the reference edge at 4.2 ns, so dn stayed high until the reset after the reference edge and was still above 90 % of the supply at 5 ns. The run stopped with no feedback edge left to measure. The next stop condition, both up and dn low 2 ns after the reference edge, failed the other way at ff_n40C_1v89. A start-up glitch had left dn set, the reference edge cleared it, and the following feedback edge set dn until the next reference edge, so the run went on to 25 ns and its transient took 66 CPU seconds. The divider's first edge can fall anywhere in the first reference period. The run now stops in steps: 2 ns after the reference edge, and then just after each later feedback edge until one has its whole path and detector response, and feedback edges are taken from 1 ns on.
