.. ===========================================================================
.. pfd-window-ramp-start.rst      Ramps that started above the supply
.. ===========================================================================

Ramps that started above the supply
===================================

The first ramps were precharged by a pulse on a shared pfet gate. When the pulse ended, the gate step pushed each ramp above the supply by an amount that depended on its capacitance (2.06, 1.96 and 1.92 V on the short, fine and coarse ramps at ff_n40C_1v89 with a 1.89 V supply), and the charge was not the same on every ramp. The short ramp, with no capacitor of its own, also tripped while its sink was still turning on. Between them these moved the fine window from 95 ps at tt_027C_1v80 to 58 ps at ff_n40C_1v89 (trip times of one cycle at coincident edges, scratch deck, schematic).

Each ramp is now held at the supply by a pfet driven from its own start signal, so it leaves dvdd exactly when its sink switch closes, and every ramp carries a capacitor large enough that it trips after the sink's turn-on transient.
