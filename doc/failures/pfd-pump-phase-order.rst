.. ===========================================================================
.. pfd-pump-phase-order.rst      Pump switch and dummy overlap
.. ===========================================================================

Static phase error from the pump drive phases
=============================================

The first closed loop on transistors (detector, pump, filter, divider and bias
on transistors, behavioural ring) settled with the feedback edge 162 ps late
at tt_027C_1v80. With the pump drivers of the second pass, a detector and
pump run with both inputs in phase (scratch deck, schematic, 73 uA) gave
5.6 fC of net up charge a cycle, and the charge balanced with the feedback
edge 69 ps early. Each pump phase came from a different flop output. The flop's qb pulse lies two gate
delays inside its q pulse, so on the down side the sink switch (driven from
qb) turned on after its dummy turned off and off before the dummy came back.
The sink node then collapsed at both ends of the pulse and drew a burst of
charge from vctrl when the switch closed.

Each switch is now driven by the wide phase and each dummy by the narrow one,
so both switches make before they break. The down side takes one extra
inverter to keep its polarity. The same in-phase run then gave 0.84 fC, about
11 ps of static phase error at 73 uA.
