.. ===========================================================================
.. detector-session-options.rst      Pump balance ran at the default tolerance
.. ===========================================================================

Pump balance ran at the default tolerance
=========================================

The detector testbench first set its simulator options with the option command in its ngspice session, and then set the lock voltage with alterparam and reset. Reset reads the deck again and drops options given that way, so the pump balance ran at the default reltol of 1e-3. At a fixed 0 ps offset the net pump charge moved from 5.6 to 6.1 fC over five cycles, where a run at reltol 1e-5 gives 1.04 to 1.07 fC (tt_027C_1v80, schematic). That is about 70 ps of false static phase error. The options now sit in the deck as an .options line, which reset reads again. The charge still depends on the tolerance. At 0 ps offset at tt_027C_1v80 the runs at reltol 3e-4 and 1e-5 agreed within 0.04 fC, but at ff_n40C_1v89 the zero of charge between -14 and 0 ps lay at -15.0 ps with reltol 3e-4, -11.5 ps with 1e-4 and -10.5 ps with 3e-5. The testbench uses reltol 1e-4, about 1 ps from the tightest run at half its time.
