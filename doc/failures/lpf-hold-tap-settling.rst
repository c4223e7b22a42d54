.. ===========================================================================
.. lpf-hold-tap-settling.rst      Slow settling on the hold taps
.. ===========================================================================

Slow settling on the hold taps
==============================

The first hold taps were strings of 6 um res_high_po units with 1 kOhm tap switches. The step from the upper to the lower tap settled C1 to 1 mV in 1.32 us at tt_027C_1v80 and 1.60 us at ss_125C_1v71, and the span between the taps was 177 mV at ss (pump bench, schematic). A scratch run with an ideal vmid settled about 190 ns sooner than one with the bias cell, because C1's settling current also flows through the lower unit into the mid-rail buffer, whose small quiescent current gives it a high output resistance for small steps. Part of the span was lost in the 2 um and 1 um switches at the string ends.

With 3 um units and 0.5 kOhm switches the sign-off corners settled in 0.62 to 0.96 us, but the crossing at ss_n40C_1v71 held the upper tap only 39 mV above vmid after 1 us and settled in 1.55 us (pump bench, private crossing configuration, schematic). There the standard tap switches were barely on at mid-rail.

The units are now 2 um long, the tap switches are lvt devices (the pfet at its least length of 0.35 um) and the string switches are 1 % of the string. The step settles in 604, 733 and 500 ns at tt, ss and ff_n40C_1v89, with a span of 197, 186 and 207 mV, and in 1003 ns at ss_n40C_1v71 (pump bench, schematic).
