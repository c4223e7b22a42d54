===========================================
Olomark loop bring-up on transistors
===========================================

1. Method
=========

The loop was first closed with every block behavioural and then swapped to transistors one block at a time, so that each change in lock error or run time could be traced to one block. The stand-ins are in ``model/standins.spice`` and keep the port order of the cells they replace. ``benches/loop.py --stand-in LIST`` rewrites the top level to use them, and ``benches/bringup.toml`` (``make bringup``) holds one bench for each step.

Every step starts as the transistor loop does: N = 24, the band and control voltage measured for 1200 MHz, vctrl 50 mV above its lock value, the first reference edge about 1 ns ahead of the first feedback edge, Icp code 7 and trim code 0. The lock error is the largest ``|t_fb - t_ref|`` over the last 20 reference cycles.

2. Steps
========

The steps below were run at tt_027C_1v80 on the schematic, with ``benches/loop.py`` and the same model files as signoff's typical corner, from a scratch folder outside signoff. Each step holds the cells of the steps before it as they stood when it was run. Run time is the wall time of the closed-loop transient alone, on a loaded machine.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 12 36

   * - Step
     - Blocks on transistors
     - Run length
     - Lock error
     - What the swap changed
   * - 0
     - none (filter as plain elements)
     - 3 us, 26 s
     - 3.6 ps
     - Locks in about 1.2 us. The first stand-in ring, an event-driven oscillator, stalled the time step on a reference edge at 1.48 us and was replaced by quadrature integrators.
   * - 1
     - bias
     - 3 us, 102 s
     - 3.6 ps
     - No change in the loop. The run took four times longer.
   * - 2
     - bias, divider
     - 3 us, 727 s
     - 6.5 ps
     - Settles slightly sooner. The TSPC divider set the time step for the rest of the bring-up.
   * - 3
     - bias, divider, detector, pump, filter
     - 2.5 us, 1539 s
     - 164 ps
     - A static error of +162 ps from the first detector. Its pump drive phases were mended in two passes (see the failure notes on the detector's pump phases and reset pulse).
   * - 4
     - bias, divider, pump, filter, ring, buffer, monitor (behavioural detector)
     - 2.5 us, 2026 s
     - 84 ps
     - A static error of -84 ps that still crept by about 2 ps a microsecond. The ring's frequency drifted slowly after start-up from its floating bank plates, and the type-2 loop tracks a frequency ramp with a constant phase error. vctrl settled 54 mV below the lock value measured in the short tuning runs.
   * - 5
     - every block
     - see section 3
     - see section 3
     - The signed-off transistor loop, ``loop`` bench.

3. Closed transistor loop
=========================

With every block on transistors, the ``loop`` bench locked at tt_027C_1v80 and ss_125C_1v71 in the CI run named in the run-time note (3 us run, schematic). The table gives its figures. The lock error is the largest ``|t_fb - t_ref|`` over the last 20 reference cycles, and the power is taken over the last 400 ns from both supplies of the IP, the reference buffer excluded.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Band, vctrl at 1200 MHz
     - 41, 0.892 V
     - 44, 0.873 V
     - not measured
   * - Kvco at 1200 MHz
     - 353 MHz/V
     - 250 MHz/V
     - not measured
   * - Phase error of the first cycle
     - 844 ps
     - 810 ps
     - not measured
   * - Lock error
     - 12.5 ps
     - 13.3 ps
     - not measured (the CI run stopped the bench at its time limit)
   * - Power at 1200 MHz
     - 3.15 mW
     - 2.89 mW
     - not measured

The bench's own measurement functions, applied to the same waveforms, give 6.2 ps (tt) and 26.6 ps (ss) over the 20 cycles that end at 2 us, the length the bench now runs to keep CI inside its time. At ss the error is then still moving from about -27 ps towards its final -14 ps, on the filter zero's time constant of about 0.34 us, so the 2 us figure reads high there. At tt the first 300 ns hold a cycle slip: the feedback edge falls behind by almost a whole reference period within four cycles and vctrl dips to about 0.3 V before the loop pulls in, and the error stays under 100 ps from about 1.4 us on (``doc/lock.png``). The start-up state of the detector's flops and the ring's start-up transient are the likely causes. Neither has been examined yet.

The static error of about -13 ps at both corners agrees with the detector and pump run with both inputs in phase after the pump drive was mended (about -11 ps at tt). The ring swap of step 4 first showed a slow drift. It was traced to the charge on the wide starve devices' drains and to floating bank plates, and the ring was changed before this run (see the failure notes on the ring).
