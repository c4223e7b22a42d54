.. ===========================================================================
.. mon-pump-state-swing.rst      Pump packets followed the integrator state
.. ===========================================================================

Monitor error at ff and 125 C from the integrator's swing
=========================================================

Once the delay held over the corners, ff_125C_1v71 read 10 ps against the
8 ps of monitor_error (timemon bench, schematic). vmid sits at 0.709 V at that
corner, and the 2 pF integrator swung 150 mV either side of it (vint from 0.52
to 0.90 V in the packet run), so the pump's sink came close to its knee. The
packets then depended on the integrator state (the swapped half's charge
packet by 0.9 mV per 100 mV of state on a 74 mV packet), and the state's mean
differs between the zero reading and the reading. Iterated with the same
packets made linear in the state, the readings stayed within 2.5 ps.

The integrator is now 4 pF, which halves the swing. ff_125C_1v71 reads
3.25 ps with every other monitor row met (timemon bench, schematic).
