.. ===========================================================================
.. pfd-window-crossings.rst      Lock windows off at the crossings
.. ===========================================================================

Lock windows off at the crossings
=================================

The window ramps were discharged by a mirror of the detector's own beta multiplier. Its current goes as 1/(mu Cox R^2), and the mobility and resistor terms cancel only where the resistor corner moves with temperature, as at the three sign-off corners. At the crossings the fine window was 101 ps at sf_027C_1v80, 156 ps at ss_n40C_1v71, 119 to 121 ps at tt_027C_1v80 with res and cap high, 46 ps at ff_125C_1v71 and 59 ps at tt_027C_1v80 with res and cap low, and the coarse window fell to 230 to 250 ps at ff_125C_1v71 and 310 ps at tt with res and cap low (pfd bench, private crossing configuration, schematic). A fine window over 100 ps lets the lock flag rise with more than 100 ps of error.

No current without a time reference holds a ramp time over these corners, so the ramp current is now servoed to the reference high time. A replica ramp, built as the window ramps on 324 um2 of MIM capacitance, runs from every second rising reference edge, and a small pump moves the gate of the ramp feeds until the replica trips as the reference falls. The first version clocked the servo's toggle flop from ref. That put two more gate loads on ref than on fb and moved both windows by about 35 ps (fine window 46 and 116 ps at tt_027C_1v80, 31 and 139 ps at ss_n40C_1v71, scratch copy of the pfd bench, schematic). The toggle is now clocked from the detector's own delayed copy of ref.

With the servo, the fine window is 81.25 to 83.75 ps at tt_027C_1v80, 83.75 ps at ss_125C_1v71 and 81.25 to 83.75 ps at ff_n40C_1v89, and over the crossings it stays within 76.25 to 86.25 ps (sf_027C_1v80 lowest, fs_027C_1v80 and ss_n40C_1v71 highest). The coarse window is 410 to 450 ps everywhere (pfd bench, signoff configuration at the three corners and private crossing configuration, schematic). The bench now settles the servo for 300 ns before its trials and starts every trial from the settled vc, which brought its CPU time from about 150 s to 290 to 350 s a corner. The replica and servo add about 160 uW to the detector (461 against 299 uW at tt_027C_1v80).

The servo does not come to rest. Its vc moves by 1.9 to 4.0 mV from one replica cycle to the next at the end of the settling run (servo_step_mv), and the replica's own sensitivity at tt_027C_1v80 (its trip moved from 12.0 to 10.5 ns for 7 mV of vc, scratch settling deck, schematic) puts that at about 3 ps either way on the fine window. The bench measures the windows at the mean vc of the last two replica cycles, so the highest crossings (86.25 ps) keep less than 4 ps of margin to 90 ps on the high side of that dither.
