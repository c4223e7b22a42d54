.. ===========================================================================
.. pfd-window-sink-ratio.rst      Ramp sinks off their mirror ratio
.. ===========================================================================

Ramp sink current off its mirror ratio
======================================

The window ramps are discharged by sinks mirrored from the detector's own beta multiplier, whose current holds to 9.7, 10.1 and 9.9 uA at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 (scratch operating point, schematic). The first sinks were single 10 um devices on a 1 um reference at the same 0.5 um length. A DC run of one sink at 0.9 V drain gave 127 uA at tt instead of 100 uA (scratch deck, schematic), and the fine window at coincident edges was 76 to 85 ps at tt, 104 to 106 ps at ss and 70 ps at ff (trip times of one cycle, scratch deck, schematic). The kit shifts the threshold of a narrow device further at each corner than that of a wide one, and the sink also saw a different drain voltage from its reference.

A follower that lifted the reference drain to 1.65 V made the ratio worse (85 uA at tt and 72 uA at ss from a 100 uA design), because the switch above the sink holds its drain near 0.6 V.

Each sink is now three copies of the 2 um by 0.5 um reference device, the reference a plain diode at 20 uA. With its switch, a sink draws 58.2, 59.6 and 59.8 uA at tt, ss and ff at 0.9 V ramp (same scratch deck).
