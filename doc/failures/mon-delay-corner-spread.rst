.. ===========================================================================
.. mon-delay-corner-spread.rst      Monitor delay spread over the crossings
.. ===========================================================================

Monitor delay followed the bias current and the capacitor corner
================================================================

The delay that ends the charge interval was a 52 fF MIM ramp discharged by a
10 uA mirror of the beta-multiplier current and detected by an inverter. Its
length went as C x V_sw / I, and the beta-multiplier current goes as
1 / (mu R^2), so the delay followed the passives' corner about as R^2 C. At
the crossings the bench either stopped or missed a row (timemon bench,
schematic).

==================  =====================================================
Corner              Result with the ramp delay
==================  =====================================================
ss_n40C_1v71        charge still running at the 9 ns sample, every charge
                    packet 45.5 mV at -400, 0 and +400 ps, bench stopped
                    with 'charge packet does not follow the interval'
ff_125C_1v71        zero density about 0.25 (charge 39 mV against a
                    157 mV discharge), too few discharging cycles, bench
                    stopped with '3 samples can't fit 3 terms'
tt, res, cap low    zero density about 0.31, bench stopped with '4 samples
                    can't fit 3 terms'
tt, res, cap high   charge 6.85 ns long at zero interval, density up to
                    0.724 against the 0.7 of monitor_density_high
==================  =====================================================

The stops came from the circuit, not from the packet fit. In each case the
monitor itself was outside the density range of 0.3 to 0.7 that the stream
checks rely on, or its charge overlapped the comparator's strobe.

The delay is now referred to the reference high time. A second ramp of the
same current on 5/2 of the capacitance runs over the reference high time
(20 to 30 ns of the cycle) and is held, and a comparator ends the charge when
the delay ramp crosses it, 2/5 of the high time after the feedback edge. Only
a ratio of like MIM units and like mirrors enters. The charge interval at zero
interval now lies between 4.58 and 4.99 ns at the three sign-off corners and
the four crossings (stream deck of the bench run by hand, schematic).
