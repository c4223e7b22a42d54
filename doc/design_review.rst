=====================================
Olomark design review of the plan
=====================================

1. Findings
===========

The plan was read against the specification by reviewers who had no part in it, each working concrete cases through it by hand and by arithmetic, with no circuit simulation. The table below gives each fault that was shown with a failing case, the change made to the plan and the test or run that covers it now. A key in the last column that has no run yet is a row of ``signoff/pending``, where the reason is given.

.. list-table::
   :header-rows: 1
   :widths: 5 36 10 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A band plan of 450 to 1650 MHz at tt misses the range at ss (top band near 1000 MHz) and at ff (bottom band near 700 MHz), from the ring's speed spread over corners.
     - Blocks the design
     - Six band bits (two of ring current range, four of capacitor), 350 to 2100 MHz at tt on the schematic with wire loads, adjacent bands overlapping by 40 % at tt.
     - tuning bench, rows range_low, range_high, band_overlap and band_monotonic at every corner. The crossing runs outside CI are pending (``crossing_runs``).
   * - R2
     - At N = 24, slow and cold, the binary search finds every band too slow and ends on the last code unmeasured, so vctrl runs to a rail with no flag.
     - Misses a row
     - A confirming count at the chosen band and an out_of_range status bit.
     - Not built. Pending key ``olomark_band``.
   * - R3
     - With the bit kept out of the discharge gate, the integrator ran to ground in about 17 cycles. Closing the modulator through the logic shortened the 10 ns pulse by 3 to 6 %. A swap without flipping the comparator ran the integrator to a rail.
     - Blocks the design
     - The modulator closes inside the monitor. An SR latch holds the bit, tmon_edge gates the discharge with it, and swap flips the capacitor and the comparator at a cycle boundary.
     - timemon bench: 256 transistor cycles against the packet iteration (row monitor_stream), and error_ps over +-400 ps with the swap (row monitor_error).
   * - R4
     - A plain difference of two 4096-cycle counts, with random start states, gave 5.7 to 7.3 ps of quantisation error alone and 10.7 ps with gain and noise, over the 8 ps row.
     - Misses a row
     - A triangular window restarted at the swap, the integrator preset at the start of each reading, the state carried through the swap, gain error held to 0.5 %.
     - monitor_error and monitor_error_mismatch rows, and the unit tests of the reading code on streams of known density in both edge orders from random start states (``tests/test_tmon.py``).
   * - R5
     - A beta-multiplier pump current scales as 1/(mu Cox R^2). With res_high_po 1.21 times nominal at ss and 125 C, Icp R rose 1.46 times and the crossover reached 3.19 MHz with 44.6 degrees of margin.
     - Misses rows
     - Pump current from a voltage across a res_high_po resistor matched to the filter resistor, C2 of 1.0 pF, measured-gain correction of the pump code if Kvco/f spreads by more than 25 %.
     - Model rows bandwidth_low, bandwidth_high and phase_margin. The model is not built: pending key ``olomark:spec:bandwidth_low`` and its neighbours.
   * - R6
     - An untrimmed error of 90 ps outside a 70 ps lock window kept the lock flag low, so the trim never started and nothing was flagged. The window itself spread from 55 to 102 ps over corners.
     - Blocks the design
     - Coarse lock (400 ps window and the right count), a fine lock flag under 90 ps at every corner, trim from the lock flag or from coarse lock after a timeout, a timeout on every wait.
     - pfd bench, own rows fine_window and coarse_window at every corner. The logic cases are not built: pending keys ``olomark_lock`` and ``olomark_trim``.
   * - R7
     - The trim sweep moved the phase by up to 250 ps and tripped loss of lock on 93 of 128 codes. A write of N from 24 to 12 in lock left the loop stuck.
     - Blocks a mode
     - Loss of lock restarts the band search in normal mode, sweep mode masks the fine window and stops outside +-400 ps, a write to N restarts the sequence.
     - Not built. Pending keys ``olomark_trim`` and ``olomark_seq``.
   * - R8
     - A random bit stream reads 2048 +- 32 counts, a plausible figure. A comparator stuck low in the zero reading and high after it wrapped a 16-bit reading to -6384 ps.
     - Misses a row
     - Flags for a run of four equal bits, a zero reading far from mid-count and a missing strobe, a saturated reading, and a trim that freezes on any flag.
     - Unit tests of the reading code on random, stuck and strobe-less streams (``tests/test_tmon.py``).
   * - R9
     - One 4096-cycle reading on transistors takes about 33 minutes, so the monitor rows alone came to about 49 CPU hours.
     - Blocks CI
     - Packet method in CI, 256 whole-monitor cycles matched bit for bit, readings iterated through olomark_tmon, one whole transistor reading as a make target.
     - timemon bench, and ``make monitor-reading``, whose result is not recorded yet (pending key ``monitor_whole_reading``).
   * - R10
     - Without the monitor in the detector bench, the bench chose its own trim code (9, +1 ps) where the chip settles on code 11 with -7 ps left.
     - Misses rows
     - The detector bench holds the monitor cells, reads by the packet method and runs olomark_trim to the reported code.
     - Not built. Pending key ``detector_bench``.
   * - R11
     - Read as the open-loop crossover, the bandwidth of 2.35 MHz gave a closed-loop -3 dB frequency of 4.1 MHz, over the 4 MHz row.
     - Misses a row
     - bw_min_mhz is the least crossover and bw_max_mhz the greatest closed-loop -3 dB frequency, the crossover designed to 1.3 to 2.1 MHz.
     - Model rows bandwidth_low and bandwidth_high. The model is not built: pending key ``model_bench``.
   * - R12
     - The model had no monitor, so calibration and the case where it cannot succeed had nothing to read.
     - Blocks the logic bench
     - A behavioural first-order modulator in the model, fitted from the timemon bench.
     - Not built. Pending key ``model_bench``.

2. Second reading of the plan
=============================

A second reading of the plan found the cases below, again without simulation. Each is kept as a row or a pending key.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Id
     - Failing case
     - Fix
     - Test or run
   * - S1
     - No bench makes the first 2/3 cell swallow a cycle or bypasses the last cell, so a divider that miscounts at N = 23 or 15 passes every row.
     - A transistor bench of the whole divider.
     - divider bench, own row divider_count at every corner, N = 12 to 24 at N x 50 MHz and N = 15 and 23 at 2400 MHz.
   * - S2
     - A band chosen at one temperature and supply can leave the control window when the die warms or the supply moves, because the in-band range (about +-8 %) is eaten by search error and ring drift.
     - In-band range budgeted for search error plus drift, by compensation of the ring current or a wider tuning range.
     - Still open. Pending key ``band_drift``.
   * - S3
     - A trim correction by a step measured from a one-code move can divide by a near-zero difference and move a good chip to -58 ps.
     - The measured step is used only after a first move of at least 16 codes and is clamped to 50 % of nominal, otherwise the nominal step is used.
     - Not built. Pending key ``olomark_trim``.
   * - S4
     - A fine window of 50 ps with no lower bound, against 40 ps of untrimmed error and 9.4 ps of jitter, lets the lock flag rise only rarely, and at ff it shrinks to about 32 ps.
     - Fine window held between 70 and 90 ps at every corner by a bias-controlled delay.
     - pfd bench, own row fine_window. The lock case with 40 ps of offset and injected jitter is pending under ``olomark_lock``.
   * - S5
     - The sweep masks only the fine window, so the coarse window (about 260 ps at ff if it follows gate delay) trips loss of lock near the end codes.
     - Loss of lock suspended during a sweep, and a coarse window of at least 350 ps at every corner.
     - pfd bench, own row coarse_window. The logic part is pending under ``olomark_trim``.
   * - S6
     - A gain measurement from feedback edges over 32 reference cycles resolves 1.28 counts for the 0.2 V step, so the pump code can be off by a factor of 2.
     - Count ring cycles through a fixed prescaler, sized for 10 % gain resolution, with its time and hold voltages in the lock budget.
     - Not built. Pending key ``olomark_band``.
