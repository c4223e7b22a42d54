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
