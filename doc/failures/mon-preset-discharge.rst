.. ===========================================================================
.. mon-preset-discharge.rst      Discharge fired while preset was held
.. ===========================================================================

Monitor discharged during preset from its power-up state
========================================================

The discharge window flop is set only by sampling half on a falling reference
edge, so before the first such edge it keeps whatever state the operating
point gave it. In the stream run at tt_027C_1v80 with res and cap high the
operating point left the window and the bit set, and the first reference high
time discharged the integrator while preset held it. With the 4 pF
integrator the preset switch had not restored the state when preset was
released, the stream started 2.4 mV below the packet run, and 6 of 32 stream
bits differed from the packet iteration (timemon bench, schematic).

presetr now clears the window directly, and the preset switch is twice as
wide. The stream and the packet run now start within 1 uV of each other, and
the stream matches the packet iteration bit for bit.
