.. ===========================================================================
.. design_review.rst      Review findings and the runs that cover them
.. ===========================================================================

Olomark design review
=====================

1. Findings on the plan
=======================

The plan was read against the specification by reviewers who had no part in
it, working concrete cases by hand and by arithmetic, with no circuit
simulation. Each fault below was shown with a failing case. The last column
names the bench, row or case of this project that covers it, or the key in
``signoff/pending`` under which it is still open. Figures are kept in the
documents of each block and in the README, not here.

.. list-table::
   :header-rows: 1
   :widths: 5 34 28 33

   * - Id
     - Failing case
     - Fix
     - Test or run
   * - R1
     - A band plan of 450 to 1650 MHz at tt misses the range at ss (top band
       near 1000 MHz) and at ff (bottom band near 700 MHz).
     - Six band bits (two of ring current range, four of capacitor), about
       350 to 2100 MHz at tt on the schematic with wire loads.
     - tuning bench, rows range_low, range_high, band_overlap and
       band_monotonic at every corner. The crossings are run outside CI
       (crossings document), and what misses there is a pending row.
   * - R2
     - At N = 24, slow and cold, the band search ends on the last code
       unmeasured and vctrl runs to a rail with no flag.
     - A confirming count at the chosen band and an out_of_range status bit.
     - logic bench case out_of_range_slow (ring scaled to 0.55 at ss).
   * - R3
     - The bit did not reach the discharge gate, a swap without a flipped
       comparator ran the integrator to a rail.
     - The modulator closes inside the monitor, swap flips capacitor and
       comparator at a cycle boundary.
     - timemon_stream bench (256 whole-monitor cycles against the packet
       iteration), rows monitor_stream_count and monitor_stream, and the
       timemon bench, row monitor_error.
   * - R4
     - A plain difference of two 4096-cycle counts gave 5.7 to 10.7 ps of
       error, over the 8 ps row.
     - Triangular window restarted at the swap, integrator preset before each
       reading.
     - rows monitor_error and monitor_error_mismatch, and the reading tests
       on streams of known density (``tests/test_tmon.py``).
   * - R5
     - A beta-multiplier pump current spread the crossover to 3.19 MHz with
       44.6 degrees of margin at ss.
     - Pump reference as a voltage across res_high_po matched to the filter
       resistor, pump code from the measured gain.
     - model bench, rows bandwidth_low, bandwidth_high and phase_margin at
       every corner, and the logic bench's gain cases.
   * - R6
     - An untrimmed 90 ps error outside a 70 ps window kept the lock flag
       low, so the trim never started.
     - Coarse lock, a fine window under 90 ps at every corner, trim from
       coarse lock after a timeout, a timeout on every wait.
     - pfd bench, rows fine_window and coarse_window at every corner. logic
       bench cases offset_90 and offset_300 (cal_fail).
   * - R7
     - The trim sweep tripped loss of lock on 93 of 128 codes, and a write of
       N in lock left the loop stuck.
     - Loss of lock suspended in a sweep, a write to N restarts the sequence.
     - logic bench cases sweep_full, sweep_stop and write_n_24_to_12.
   * - R8
     - A random stream reads as a plausible figure, and a stuck comparator
       wrapped a reading.
     - Run, zero, strobe and saturation flags, and a trim that freezes on any
       flag.
     - logic bench cases monitor_garbled, monitor_stuck and monitor_nostrobe,
       the reading tests, and the fault logic_trim_flags.
   * - R9
     - One 4096-cycle transistor reading takes about 33 minutes, 49 CPU hours
       for the monitor rows.
     - Packet method in CI, a whole-monitor stream against the packet
       iteration, one whole transistor reading as a make target.
     - timemon bench. ``make monitor-reading`` has no recorded result yet
       (pending key monitor_whole_reading).
   * - R10
     - A detector bench without the monitor chose its own trim code.
     - The detector bench holds the monitor cells and runs olomark_trim on the
       packet readings.
     - detector bench, rows spe_after_trim and spe_after_trim_mismatch.
   * - R11
     - The crossover read as bandwidth hid a closed-loop -3 dB frequency of
       4.1 MHz.
     - bw_min_mhz is the least crossover, bw_max_mhz the greatest closed-loop
       -3 dB frequency.
     - model bench, rows bandwidth_low and bandwidth_high.
   * - R12
     - The model had no monitor, so calibration had nothing to read.
     - A behavioural first-order modulator fitted from the monitor's packets.
     - model bench (behavioural monitor of ``model/monitor.py``), ``make
       model-trim``, and the logic bench's trim cases.

2. Second reading of the plan
=============================

A second reading, again without simulation, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 34 28 33

   * - Id
     - Failing case
     - Fix
     - Test or run
   * - S1
     - No bench made a 2/3 cell swallow or the last cell bypass, so a
       miscount at N = 23 or 15 passed.
     - A transistor bench of the whole divider.
     - divider bench, row divider_count at every corner.
   * - S2
     - A band chosen at one temperature and supply leaves the control window
       when the die warms or the supply moves.
     - Drift budget in the band plan, and loss of lock with a new band
       search.
     - logic bench cases drift_down_tt_n24 and drift_up_tt_n24. Still open
       under band_drift and logic_drift_recovery.
   * - S3
     - A trim step measured from a one-code move divides by a near-zero
       difference.
     - The measured step is used only after a first move of 16 codes or
       more, clamped to 50 % of nominal.
     - logic bench cases trim_small_move and trim_measured_step.
   * - S4
     - A fine window of 50 ps lets the lock flag rise only rarely with 40 ps
       of offset and jitter.
     - A fine window held between 70 and 90 ps at every corner.
     - pfd bench, row fine_window, and the logic bench case lock_jitter.
   * - S5
     - The coarse window trips loss of lock near the end codes of a sweep.
     - Loss of lock suspended in a sweep, a coarse window of 350 ps or more.
     - pfd bench, row coarse_window, and the logic bench case sweep_full.
   * - S6
     - A gain count over 32 cycles resolves 1.28 counts, so the pump code can
       be off by a factor of 2.
     - A prescaled ring count sized for 10 % resolution.
     - logic bench gain cases, whose two ends differ by 10 counts or more.

3. Review of the first cut
==========================

The first transistor loop was read from its netlists, its lock waveform at
tt and its run times. The faults and what covers them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 34 28 33

   * - Id
     - Failing case
     - Fix
     - Test or run
   * - C1
     - CI took 329 CPU minutes, about 165 minutes on a 2-core machine.
     - The loop bench in two runs, the other benches trimmed.
     - The CPU time document, measured on the last whole CI run.
   * - C2
     - vctrl fell from 0.94 V to 0.39 V before the first reference edge and
       the loop slipped a cycle.
     - pfd_en raised on a falling reference edge, a defined start for every
       closed-loop run.
     - loop bench settling and transistor runs from that start, the lock plot,
       and the failure notes on the detector's power-up state and the start
       slip.
   * - C3
     - The fine window measured 145 to 715 ps and the coarse window was not
       measured at ss.
     - A window delay that holds over corners and a wider sweep.
     - pfd bench, rows fine_window and coarse_window at every corner, and the
       crossing runs.
   * - C4
     - Healthy readings flagged at the swap, stream bits slipping, two
       mismatch samples without a value.
     - Swap state mended in the cells, a wider threshold search, the stream
       judged by its running count.
     - timemon bench, rows monitor_flags and monitor_error_mismatch, and the
       timemon_stream bench, rows monitor_stream and monitor_stream_count.
   * - C5
     - The README's loop figures came from a run whose ff corner never
       finished.
     - Every figure of the results table from one named CI run.
     - The README's results table.

4. Review of the revised plan
=============================

The revised plan was read by one reviewer, by reading and arithmetic. The
faults and what covers them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 34 28 33

   * - Id
     - Failing case
     - Fix
     - Test or run
   * - R13
     - en raised just after a rising reference edge misses it, and with the
       feedback 1 ns late the first pulse is a 19 ns dn pulse that slips the
       loop.
     - en rises on a falling reference edge. The settling run starts 1 ns
       late and the model runs both signs.
     - loop bench settling run at every corner (lock_transistors), and the
       model's opposite start printed by the same bench.
   * - R14
     - Ten cycles judge only the proportional path, and counting ring edges
       per reference cycle misreads a -400 ps step.
     - step_error_pct over the whole settling, ring cycles counted per
       feedback period, corrections against the model from the measured
       state.
     - loop bench rows model_agreement, loop_count and loop_sign at every
       corner, and its correction_error_pct.
   * - R15
     - A gain count over 32 cycles differing by 1.3 to 1.9 counts picks the
       wrong pump code from a random phase.
     - The two ends differ by 10 counts or more, its time inside the lock
       budget.
     - logic bench gain cases over the ss to ff spread from six phases, and
       the model's lock_us.
   * - R16
     - Extraction may slow the ring below 1200 MHz at ss.
     - Ring and bank drawn and extracted first, bands sized on the
       extracted ring.
     - Not built. Pending key ring_layout.
   * - R17
     - The plan's CPU split did not close on the first cut's times.
     - Packet grid and tuning points trimmed, a sample runs only its row.
     - The CPU time document, measured on the last whole CI run.

5. Review of the calibrated loop
================================

The calibrated loop was read from its cells, model, logic and waveforms, and
its pump, ring and monitor were probed at single corners. The faults below
touch the pump, the detector bench and the monitor. The other faults of that
reading (the model's rows over reachable codes, its agreement on the
transistor ring, the logic bench's fit and reset test, the control window
after lock, the waits and the ring's drift and gain) are later work and are
not listed here yet, except where a pending key already names them.

.. list-table::
   :header-rows: 1
   :widths: 5 34 28 33

   * - Id
     - Failing case
     - Fix
     - Test or run
   * - T1
     - The pump's charge at zero phase error followed vctrl and the current
       code, +18.7 fC a cycle at 0.45 V at tt and code 9 (about -210 ps),
       and about -210 ps at vmid at ff_125C_1v71 and code 3. The dummy
       buffer had little gain and every bit's junctions loaded the
       steering nodes.
     - A rail-to-rail dummy buffer with a class-AB output (least loop gain
       47.7 dB over 0.35 V to vdd - 0.35 V at nine corners), code switches
       on the drain side behind one cascode for each array, and
       self-cascoded mirrors.
     - pump bench, rows pump_match, pump_match_code3, pump_match_code15
       and pump_match_change at every corner. detector bench, row
       spe_window at every corner, which still misses (57.4 to 68.8 ps at
       code 3, pending key olomark:spec:spe_window, failure note "Static
       error moves out of 25 ps across the control window"). Failure note
       "Pump charge at zero error and after a long pulse".
   * - T2
     - A cycle with the feedback edge 10 ns late left the next zero-error
       cycle at -159 fC, because the buffer slewed at 20 uA.
     - The class-AB output sources at least 165 uA and sinks at least
       210 uA.
     - pump bench, row pump_memory (at most 5 % of the pulse's charge) at
       every corner.
   * - T3
     - The detector bench measured a ring whose floor had not settled, band
       43 at 0.988 V with 756 MHz/V at ff where a settled ring gives band
       32 at about 0.845 V.
     - The ring's operating point is solved with the floor settled and
       checked before any measurement. Band, lock voltage and gain are
       printed and set beside the model's fit.
     - detector bench at every corner, and the comparison in the detector
       document.
   * - T11
     - The model and loop benches stopped at both crossings, because the
       detector fixture's window edge flops came out of the operating
       point set and nothing cleared them.
     - en clears the window edge flops with the detector flops. Every
       detector fixture and closed-loop run checks that the detector's
       flops are clear before the first edge.
     - model and loop benches at both crossings (crossings document,
       section 5), and the unit tests of the start check. Failure note
       "Window edge flops set by the operating point".
   * - T13
     - The monitor's delay ramp ran only while fb was high, and the
       divider's pulse (3.37 ns at N = 24) cut it short, so every bit was
       1 at 1000 to 1200 MHz. The benches drove fb high for 10 ns.
     - The ramp is held from the feedback edge until win, and every bench
       that takes fb drives it with the divider's own pulse.
     - timemon bench, rows monitor_error and monitor_pulse_shift (the
       change from N = 24's pulse to N = 15's) at every corner, the
       timemon_stream bench, and the stimulus table of section 6.
   * - R20
     - A pump at -4.5 % match at one end of the window and +4.5 % at the
       other moves the static error by 22.5 ps.
     - The change of match across the window is held within 6.7 % of
       Icp.
     - pump bench, row pump_match_change, and the detector bench, row
       spe_window, which still misses (pending key
       olomark:spec:spe_window).
   * - R21
     - A static-error grid as separate runs would add about 82 CPU minutes
       to CI.
     - The window and code points are read inside the detector bench's
       paused runs at the corners only, and the whole grid with the
       samples is a make target.
     - detector bench, ``make detector-grid`` (detector document), and the
       CPU time document.

The smaller points of that reading that touch the pump and the monitor are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Point
     - Outcome
   * - The monitor's gain is 10 ns over the reference high time, so a
       49/51 % reference costs 2 % (8 ps at 400 ps).
     - Not fixed. A discharge of one whole reference period halves the bit
       density to about 0.25, below the 0.3 that the stream checks need,
       and a longer delay would pass the strobe. Each 0.1 % of duty costs
       0.8 ps at 400 ps, and the monitor's figures assume 50.0 % at the
       reference pin (monitor reading document).
   * - The monitor's delay moved 12 ps for each mV of dvdd difference
       between its two ramp releases.
     - Fixed. Both ramps are released by the same gate, and a 1 mV step
       now moves the delay by -0.14 ps (failure note "Monitor delay
       followed the supply between the two ramp releases").
   * - The monitor's integrating capacitor exceeded the kit generator's
       30 um a side.
     - Fixed. Four units of 22.2 by 22.25 um.
   * - The pump bench's static-error figure took 250 ps of reset overlap.
     - Fixed. The overlap is read in the pump bench (failure note "Pump
       bench overlap and bias loads unlike the loop's").

6. Bench stimuli against the loop
=================================

The loop bench's transistor run holds every block on transistors in lock at
tt_027C_1v80 (N = 24, band 41, pump code 6, trim 0, cells of commit aa8f3c3,
schematic). Its driven nodes were saved by a copy of the bench that only
adds node saves, and that copy printed the same figures as the bench
(count_errors 0, correction_error_pct 20.94, power_mw 4.927). The benches'
own inputs were measured on their own decks at a step of 17 ps or less,
cut to a few cycles where the whole run is long. A value marked (deck) was
read from the deck only. Edge times run from 10 to 90 % of the
settled low and high levels, and high times are taken at half the supply.

The loop run's supplies are ideal 1.80 V sources on avdd and dvdd, so no
block sees droop or ripple there. Every bench also holds its supplies ideal,
and supplies have no row below. The run draws 2.32 mA from avdd (6.4 mA at
peak) and 0.34 and 0.46 mA from dvdd in alternate reference cycles (2.8 mA
at peak).

6.1 Feedback pulse
------------------

The divider's output is high for one clk2 period, which is 4 + (N mod 4)
ring periods. The divider bench counts these periods at every ratio, writes
them to ``divider_high.csv`` and finds the same counts at tt_027C_1v80,
ss_125C_1v71 and ff_n40C_1v89. The table below gives the resulting high
time at the loop's own ring rate of N x 50 MHz. In the transistor loop at
N = 24 the pulse is high for 3.366 ns, 34 ps over four ring periods.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - N
     - Ring periods
     - High time
     - N
     - High time
   * - 12
     - 4
     - 6.67 ns
     - 19
     - 7.37 ns
   * - 13
     - 5
     - 7.69 ns
     - 20
     - 4.00 ns
   * - 14
     - 6
     - 8.57 ns
     - 21
     - 4.76 ns
   * - 15
     - 7
     - 9.33 ns
     - 22
     - 5.45 ns
   * - 16
     - 4
     - 5.00 ns
     - 23
     - 6.09 ns
   * - 17
     - 5
     - 5.88 ns
     - 24
     - 3.33 ns
   * - 18
     - 6
     - 6.67 ns
     -
     -

6.2 Inputs of each bench
------------------------

The table below sets each driven input of each bench beside the same node
in the loop run. The last column names the change a bench needs, or gives
the reason why a difference does not bear on that bench's figures. The
tuning and divider benches are mended as shown (failure notes "Tuning bench
loaded the ring tap differently from the loop" and "Divider bench clocked
faster than the ring"), and their runs after the change are at the same
corner and on the same cells.

.. list-table::
   :header-rows: 1
   :widths: 9 11 24 23 8 25

   * - Bench
     - Input
     - Bench drives
     - Loop run
     - Match
     - Change or reason
   * - tuning
     - vctrl
     - Ideal source at 0.45 and 1.35 V, and 0.8 to 1.0 V for the gain
       (deck).
     - 0.8297 V mean, 4.2 to 6.1 mV peak to peak in each reference cycle.
     - No
     - None. The bench reads the static curve, and so small a ripple moves
       the mean frequency only through the curve's bend.
   * - tuning
     - Ring tap load
     - Buffer into 250 fF, first divider cell dividing by 3, no tap wire.
       1199.67 MHz at band 41 and 0.8297 V, edges 164 and 149 ps.
     - Buffer into 250 fF, first cell dividing by 2, 8 fF tap wire.
       1201.53 MHz, edges 192 and 172 ps.
     - No
     - Mended. Tap wire added and the cell held as at even N. Now
       1201.61 MHz, edges 193 and 172 ps.
   * - tuning
     - Band code, en
     - Static, all 64 bands at both ends of the window (deck).
     - Static through 1 kOhm, band 41.
     - Yes
     -
   * - tuning
     - Buffer load
     - 250 fF. clk rises in 109 ps and falls in 85 ps.
     - 250 fF. clk_out rises in 109 ps and falls in 86 ps.
     - Yes
     -
   * - divider
     - Clock
     - Two kit inverters, 108 and 50 ps, 0 to 1.80 V, high 52.7 %.
     - Ring tap, 192 and 172 ps, 0.025 to 1.750 V, high 51.9 %.
     - No
     - Mended. Copy of the ring's output inverter with the buffer and both
       tap wires. Now 194 and 155 ps, 0.033 to 1.764 V, high 51.8 %.
   * - divider
     - Clock at 2400 MHz
     - Two kit inverters, full swing (deck).
     - No band reaches 2400 MHz at tt or ss.
     - No
     - None. Kept as a speed margin, because the tap cannot swing at that
       rate there (failure note).
   * - divider
     - Output load
     - One kit inverter. fb rises in 101 ps, falls in 70 ps, high 3.389 ns.
     - Detector, monitor and 5 fF of wire. fb rises in 285 ps, falls in
       177 ps, high 3.366 ns.
     - No
     - Mended. 35 fF, now 280 and 178 ps, high 3.367 ns.
   * - divider
     - n0 to n4
     - Each ratio from 24 to 12 written through 1 kOhm with 100 ps edges
       (deck).
     - N = 24 held through 1 kOhm.
     - Yes
     - The bench steps N as a register write does.
   * - divider
     - Clock rate
     - 1200 MHz at every N (deck).
     - N x 50 MHz.
     - No
     - None. Every N counts at or above its own rate, and the pulse width
       in ring periods does not depend on the rate.
   * - pfd
     - ref
     - Two inverter copies, detector only. 149 and 63 ps, high 9.990 ns.
     - With the monitor and 5 fF. 283 and 113 ps, high 9.958 ns.
     - No
     - Mended. A copy of the monitor's input stage and 5 fF load ref and
       fb, and ref rises in 292.8 ps. The late side of the fine window
       widens by 1.6 ps at tt and 4.1 ps at ff_n40C_1v89 (failure note
       "Detector bench inputs unlike the loop's").
   * - pfd
     - fb
     - High 12 ns, 149 and 66 ps.
     - High 3.366 ns, 285 and 177 ps. At most 9.33 ns at any N.
     - No
     - Mended. fb is high for 3.37 ns in CI. The N = 15 pulse (9.33 ns),
       run outside CI, gives the same windows at five corners.
   * - pfd
     - en
     - Rises 0.2 ns after a falling ref edge at the source, 148 ps through
       1 kOhm.
     - Rises 0.24 ns after a falling ref edge through 1 kOhm.
     - Yes
     -
   * - pfd
     - Pump as load
     - Code 7, 10 uA ideal bias, vctrl 0.9 V. Switches on for 466 (up) and
       455 ps (dn), edges 38 to 54 ps.
     - Code 6, bias cell, vctrl 0.83 V. On for 455 to 486 ps before the
       steps, edges 42 to 57 ps.
     - Yes
     -
   * - pump
     - up, upb, dn, dnb
     - Static levels from ideal sources (deck).
     - Pulses of 424 to 756 ps with 42 to 57 ps edges.
     - No
     - None for match, trim and hold, which are static currents. The
       charge per pulse is the detector bench's.
   * - pump
     - Overlap in spe_ps
     - 250 ps (deck).
     - Both switches on for 390 to 474 ps, 455 ps before the steps.
     - No
     - Mended. The overlap is read in the pump bench's memory run, 433.7,
       583.6 and 344.8 ps at tt, ss and ff.
   * - pump
     - Bias loads
     - ibias_vco, ibias_mon and ibias_cmp held at 0.85 V by ideal sources
       (deck).
     - 1.191, 0.837 and 0.848 V on their cells.
     - No
     - Mended. Diodes as in the model fit's fixtures. The pump current
       does not move.
   * - timemon
     - ref
     - Two kit inverters, monitor only. 111 and 47 ps, high 10.000 ns.
     - 283 and 113 ps, high 9.958 ns.
     - No
     - Mended. The detector's input gates and 5 fF load ref and fb, which
       rise in 290.5 and 115.6 ps, high 9.957 ns (failure note "Monitor
       benches drove ref and fb without the detector's load").
   * - timemon
     - fb
     - High 10 ns, 111 and 47 ps.
     - High 3.366 ns, 285 and 177 ps.
     - No
     - Mended (T13). fb is N = 24's pulse, with three cycles a swap
       state at N = 15's, and the ramp is held until win (failure note
       "Monitor delay ramp stopped when the feedback pulse fell").
   * - timemon
     - zero, swap
     - Steps with 100 ps edges 0.5 ns after a reference edge (deck).
     - Held low. The run takes no zero reading and no swap.
     - No
     - None. The loop run does not drive them.
   * - timemon
     - preset
     - Released 0.5 ns after a rising ref edge, passed on at the next
       falling edge.
     - Released while ref is high, passed on at the next falling edge.
     - Yes
     -
   * - timemon
     - strobe
     - Rises 0.5 ns after a falling ref edge, high 19.98 ns, 54 and 42 ps.
     - Rises 0.52 ns after a falling ref edge, high 19.98 ns, 57 and 45 ps.
     - Yes
     -
   * - timemon
     - Comparator latch
     - Staircase deck. Two kit inverters, 62 and 29 ps, high 10.007 ns.
     - The edge cell's latch, 89 and 67 ps, high 10.09 ns.
     - No
     - Not mended. The edge cell's latch path moved the threshold by
       25 uV and cost 38 % more staircase iterations.
   * - timemon
     - vmid
     - Bias cell with the monitor only. 4.5 to 4.8 mV peak to peak in
       cycles that discharge.
     - With the filter on vmid. 3.4 to 3.8 mV.
     - No
     - Not mended. The filter on vmid moved error_ps from 1.75 to 3.75 ps
       and the gain from 0.41 to 0.67 %, within the figures' scatter with
       the time step.
   * - detector
     - ref
     - Kit inverters with the detector, monitor and 5 fF. 283 and 112 ps,
       high 9.958 ns.
     - 283 and 113 ps, high 9.958 ns.
     - Yes
     -
   * - detector
     - fb
     - High 10 ns through 50 Ohm and kit inverters. 283 and 112 ps.
     - High 3.366 ns, 285 and 177 ps.
     - No
     - Mended. The detector bench drives fb with the divider's pulse at
       N = 24, one clk2 period (3.33 ns) through 50 Ohm, and its figures at
       the three corners on that drive are in the detector document,
       section 10. No run on the old drive is set beside them on the same
       pump, so the change that the drive alone made is not measured.
   * - detector
     - pfd_en
     - At a falling ref edge through 1 kOhm, 150 ps.
     - 0.24 ns after a falling ref edge through 1 kOhm.
     - Yes
     -
   * - detector
     - Ring load for the gain
     - Buffer into 250 fF, first cell dividing by 3, tap wire (deck). In a
       copy of the tuning deck these loads read 1201.61 MHz at band 41 and
       0.8297 V.
     - 1201.53 MHz.
     - Yes
     -
   * - model fit
     - Ring loads
     - As the tuning bench before its change (deck), which read
       1199.67 MHz at band 41 and 0.8297 V.
     - 1201.53 MHz.
     - No
     - Mended. Tap wire and the first cell dividing by 2 (failure note
       "Model fit fixtures driven unlike the loop").
   * - model fit
     - Divider clock and load
     - Two inverter copies, 112 and 59 ps. 15 fF on fb, 166 and 113 ps.
     - Ring tap, 192 and 172 ps. fb 285 and 177 ps.
     - No
     - Mended. The divider bench's tap copy and 35 fF. The fitted delay
       grows by 49 to 75 ps.
   * - model fit
     - Detector fixture
     - ref high 10 ns and fb high 5 ns, both rising in 146 ps.
     - fb high 3.366 ns. ref and fb rise in 283 and 285 ps.
     - No
     - Mended. fb is N = 24's pulse, and ref and fb carry a copy of the
       monitor's inputs and 5 fF. ref to up and fb to dn both grow by 11
       to 24 ps.
   * - model fit
     - Pump charge fixture
     - ref high 10 ns and fb high 5 ns, with the detector fixture's drivers
       and loads (deck).
     - ref 283 and 113 ps, fb 285 and 177 ps, high 3.366 ns.
     - No
     - Mended as the detector fixture. The near share moved within the
       fixture's scatter (failure note "Charge fixture scatter moves the
       model's figures").
   * - model noise
     - Divider path clock
     - Two inverter copies from 30 ps edges. 113 and 51 ps.
     - Ring tap, 192 and 172 ps.
     - No
     - Mended. The tap copy clocks the path, whose share at tt went from
       0.153 to 0.161 ps.
   * - model noise
     - Divider path loads
     - Detector only. fb 179 and 110 ps, ref 149 and 63 ps.
     - fb 285 and 177 ps, ref 283 and 113 ps.
     - No
     - Mended. A copy of the monitor's inputs and the wires.
   * - model noise
     - Ring loads for the kicks
     - Buffer into 250 fF, first cell dividing by 3, tap wire (deck).
     - As in the tuning row.
     - Yes
     - The cell's state moves the ring by 3 kHz.
   * - loop, settling run
     - fb
     - Fitted ring and divider. 50 ps edges (deck), high 3.334 ns.
     - 285 and 177 ps, high 3.366 ns.
     - No
     - None. The settling run takes the fitted ring and divider by plan. Its
       static error is -4.7 ps against the transistor run's -47.9 ps, and
       the edges' share of that is not measured.
   * - loop, settling run
     - ref
     - The detector alone on ref (deck).
     - The detector, the monitor and 5 fF. 283 and 113 ps.
     - No
     - None. The monitor is left out of the settling run by plan.
   * - loop, whole
     - All
     - The transistor run's sources and loads from the 1 ns start (deck).
     - As measured here.
     - Yes
     -
   * - logic
     - fb
     - High for the fitted count of 4 ring periods at every N (deck).
     - 4 + (N mod 4) ring periods.
     - No
     - Mended. The harness holds fb for the fitted count plus N mod 4
       ring periods. A 4-period and a 7-period pulse move the gain count
       by one count at most (a unit test of the harness).

6.3 What was not run
--------------------

The loop run was made at tt_027C_1v80 only, and every loop value above
holds at that corner. The benches' inputs were measured at tt_027C_1v80,
and the divider bench's also at ss_125C_1v71 and ff_n40C_1v89. No crossing
was run. Where a row says not measured, the effect of the difference on the
bench's figures was not simulated. The logic bench, the model bench's
behavioural loop and the whole transistor loop were not run for this table.
