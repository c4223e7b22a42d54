Detector starts half set in the noise run
=========================================

In the divider and detector run at tt_027C_1v80, the up flop's output sat at 0.81 V in the operating point, set itself at 1.7 ns without a reference edge, and stayed set, so the reference edge at 4 ns produced no up edge and the run found no edge on the up path. The operating point of a cross-coupled flop is not defined by the circuit. Both detector flops now start clear through .ic on their outputs, which the transient releases at once.
