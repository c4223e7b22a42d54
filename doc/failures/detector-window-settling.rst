.. ===========================================================================
.. detector-window-settling.rst      Pump unsettled after a step of vctrl
.. ===========================================================================

Pump unsettled after a step of vctrl
====================================

The window grid moves vctrl from the lock voltage to 0.45 V, vmid and
vdd - 0.45 V inside the paused balance run. A bench source drives vctrl and
the node of C1 to the new voltage through 10 Ohm and is then opened. The
first attempts stopped at the settling check, because the pump's net charge
kept falling for many cycles after the step. The figures below are from
tt_027C_1v80 at pump code 9, trim code -1, the feedback at -0.6 ps
(schematic, cells of commit aa8f3c3).

=======================================  =========================================
Attempt                                  Net charge of the cycles after the step
=======================================  =========================================
Driven for 3.5 ns in the quiet part of   132 fC, then 47.5, 35.2, 27.7 and 22.0 fC,
a cycle, opened 2.5 ns before the next   no two cycles within 0.1 fC
edge
Driven through one whole live cycle,     167 fC in the driven cycle, then 51.7,
opened 2.5 ns before the next edge       35.8, 27.7, 22.2, 18.2 and 15.8 fC
Driven through 16 quiet cycles with no   18.15, 17.42, 17.60, 17.78 and 18.02 fC
reference or feedback edge
=======================================  =========================================

The pump's dummy node follows vctrl through the dummy buffer, which slews at
about 20 uA into its 1 pF capacitor and has little gain at low common mode
(design review, section 5, T1 and T2). After the step to 0.45 V the dummy sat
at 0.846 V 5 ns later, 0.624 V after 25 ns and 0.515 V after 105 ns, still
falling by about 12 mV every 20 ns. In the first two attempts the
reference kept running, so every cycle read the pump with its dummy far from
vctrl, and the up switch dumped the stored charge of psrc into the filter,
which put the first cycle at 132 fC and lifted vctrl by 87 mV.

With 16 quiet cycles (320 ns) the dummy settles before the first live edge,
and the charge stays within 0.7 fC of 18 fC. It then drifts by about
0.2 fC a cycle, because 18 fC a cycle moves vctrl by 0.7 mV a cycle. A read
far from its zero therefore settles when its cycles agree within 5 % of their
charge, and it only aims the next read. The read at the zero, with vctrl
driven back for six quiet cycles, settles within 0.1 fC as the balance does.
A quiet cycle costs about 20 time points against about 280 for a live cycle.

Pump codes changed inside the run did not settle either. That case has its
own failure note, "Pump code changed inside a balance run".
