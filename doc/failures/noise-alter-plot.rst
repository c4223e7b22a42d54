Frozen points slowed by the last noise plot
===========================================

In the divider and detector session at ss_125C_1v71, the alter commands that
freeze each crossing took 0.6 to 3 CPU seconds a crossing, 18 s in all. Each
.noise left its plot of about 10,000 device vectors current. With that plot in
place, 368 alter commands took 3.4 s, and 0.1 s once it was destroyed. The
plot is now destroyed as soon as its rawfile is written, and the rawfile is
written in binary, which the budget reads as well as ASCII.
