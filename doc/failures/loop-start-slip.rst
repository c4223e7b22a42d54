Closed loop slipped a reference period at its start
===================================================

The first loop bench ran the whole transistor loop with the detector live
from time zero. At tt_027C_1v80 (3 us run, schematic) vctrl fell from 0.94 V
to 0.39 V in the 17 ns before the first reference edge, and the feedback edge
fell behind by almost a whole reference period within four cycles, so the
run did not start from the 1 ns error it stated. The detector had no clear
input. Its flops came out of the operating point holding dn, and the pump
ran down until the first reference edge reset them. Enabling the detector
just after a rising reference edge does not help either: that edge is
missed, and with the feedback edge 1 ns late the first pulse is a 19 ns dn
pulse of about 1.3 pC, which drives vctrl onto the pump's compliance and
slips the loop in the same way.

The detector now holds both flops clear while its en input is low. Every
closed-loop run of the loop bench raises pfd_en 200 ps after a falling
reference edge, half a period ahead of the first rising edge, so the first
pulse has the sign and width of the phase error. The ring starts from held
node voltages (or from the fitted ring's stated phase), the monitor is
preset, and a prelude of the same deck with the detector held finds the
first feedback edge, against which the reference is placed. The settling run
at tt_027C_1v80 now starts with the feedback edge 1005 ps late and no
reference cycle lacks its feedback edge (loop bench, settling run, schematic
with the fitted ring and divider). Its largest error, -1376 ps at 0.26 us,
is the pull-in from the 50 mV start offset, which the model run from the
same start follows (doc/lock.png).
