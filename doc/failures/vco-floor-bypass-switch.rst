Floor bypass switch cannot pass the bias voltage
================================================

The floor filter is shorted after en rises, so that the floor settles through xmbd and not through the filter's 110 us time constant. The first switch was a minimum nfet with its gate at avdd. The degenerated floor diode holds ibias near 1.19 V at tt_027C_1v80, which left that switch almost off, and with the switch closed the floor gate reached only 1.05 V 6 us after en (start-up transient with the ring held still, schematic).

The switch is now a pfet_01v8_lvt driven low while the bypass lasts. The floor then settles to 0.1 % 1.8, 2.1 and 2.4 us after en at ff_n40C_1v89, tt_027C_1v80 and ss_125C_1v71, before the bypass opens 5.0, 6.1 and 7.4 us after en (same transient). The filter capacitor still has to be charged from the 10 uA of ibias, so 0.8 us after en the floor current is 7 to 17 % low and 1.8 us after en 0.1 to 0.5 % low. The sequencer's bias wait of 1 us therefore ends before the floor has settled, and the first steps of the band search see a slow ring.
