Monitor discharge packet depended on the interval
=================================================

The delay line's starved nfet first shared its gate with the pump's 20 uA
diode. The second feedback edge of each cycle runs the delay line during the
discharge pulse, and the drain step at the end of its ramp kicked the shared
gate. The discharge packet then moved by about 350 uV (0.35 %) over 400 ps of
interval (timemon bench, tt_027C_1v80, schematic), which the packet tables
could not follow. The delay line now has its own diode, fed with 10 uA from a
pfet mirror in the pump, and the fit residual dropped below 50 uV.
