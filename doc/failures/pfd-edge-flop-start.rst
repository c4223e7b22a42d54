.. ===========================================================================
.. pfd-edge-flop-start.rst      Window edge flops set by the operating point
.. ===========================================================================

Window edge flops set by the operating point
============================================

The model and loop benches stopped at ss_n40C_1v71 and ff_125C_1v71 with
"ref_short: 0 edges" from the detector fixture of the fit (the design
review, section 5, T11). The window edge flops of the detector (xref_edge
and xfb_edge) were cleared only by edge_clrb, the pulse after each falling
reference edge, and en did not reach them. A DC operating point may leave a
flop in either state, and which one changes with corner, temperature and the
deck around it. The detector fixture starts with the reference low and gives
it a single rising edge, so no falling edge ran the clear. A set edge flop
held its ramps tripped from time zero, and the short ramp had no rising edge
to time.

The detector alone, with ref, fb and en held low, shows the state directly
(operating point only, schematic). With the old cell refq and fbq came out
at 1.71 V at ss_n40C_1v71 and at 1.80 V at tt_027C_1v80, and at 0.48 mV at
ff_125C_1v71.
The pfd bench's own operating point at ss_125C_1v71 left fbq at 0.81 V, half
way between the rails, and only the falling reference edge at 1 ns cleared
it.

Fix
---

The inverter between the clear pulse's NAND gate and its driver is now a
NAND gate of the pulse and en, so edge_clrb is held low while en is low. Every
flop of the detector is then clear while en is low, as listed below. The new
gate loads only en and the clear pulse, so ref and fb keep equal loads.

=====================  ========================  ==================================
Flops                  Instances                 Cleared by
=====================  ========================  ==================================
Detector               xup, xdn                  rstb, low while en is low
Window edge            xref_edge, xfb_edge       edge_clrb, now low while en is low
Servo toggle and half  xtog, xhalf               en
Results                xreg_fine, xreg_coarse    en
=====================  ========================  ==================================

Every fixture of the fit that holds the detector (the pump charge and
detector fixtures) and every run of the loop bench holds en low from time
zero. The fit raises it while the reference is low, 1 ns or more ahead of
the first edge, and the loop bench 200 ps after a falling reference edge.
Each of them now reads the eight flop outputs 50 ps ahead of the first
rising reference or feedback edge after en rises, and fails if any reads
above 20 % of vdd. The pfd bench holds en low until just after the
reference's falling edge at 1 ns, so its operating point and trials start
with every flop clear as well. It reads no flop state itself.

The fit's detector fixture, run alone on the old cell with the model
header of ss_n40C_1v71, now stops with "detector flops not clear ahead of
the first input edge at 1.654 ns: v(xpfd.refq), v(xpfd.fbq)" in place of
"ref_short: 0 edges", and on the new cell it runs.

Runs
----

The probes are operating points of the detector alone in ngspice, with the
kit's continuous models loaded as signoff loads them. Every other run is a
bench run through ``signoff sim -j 1 --samples 0``, one at a time. All are on
the schematic with estimated wire loads, the runs before the fix on commit
aa8f3c3 and those after it on commit 4555be2.

=====================  ==============  ==========================================
Run                    Corner          Result
=====================  ==============  ==========================================
probe, old cell        ss_n40C_1v71    refq and fbq at 1.71 V
probe, old cell        tt_027C_1v80    refq and fbq at 1.80 V
probe, old cell        ff_125C_1v71    refq and fbq at 0.48 mV
probe, new cell        all three       every flop output under 0.5 mV
pfd bench, before      tt_027C_1v80    fine 81.25 and 83.75 ps, coarse 430 ps
pfd bench, after       tt_027C_1v80    fine 81.25 and 83.75 ps, coarse 430 ps
pfd bench, before      ss_125C_1v71    fine 83.75 ps, coarse 430 ps
pfd bench, after       ss_125C_1v71    fine 83.75 and 86.25 ps, coarse 430 ps
pfd bench, after       ff_n40C_1v89    fine 81.25 and 83.75 ps, coarse 410 and
                                       430 ps
pfd bench, after       ss_n40C_1v71    fine 86.25 ps, coarse 450 ps
pfd bench, after       ff_125C_1v71    fine 78.75 and 83.75 ps, coarse 410 and
                                       430 ps
model bench, before    tt_027C_1v80    every row met, bw_max_mhz 3.360
model bench, after     tt_027C_1v80    every row met, bw_max_mhz 3.678
model bench, after     ss_n40C_1v71    runs, bw_max_mhz 4.064 misses
model bench, after     ff_125C_1v71    runs, bw_min_mhz 0.7231 and bw_max_mhz
                                       4.239 miss
loop bench, after      ss_n40C_1v71    runs, every row met, lock error 51.75 ps
loop bench, after      ff_125C_1v71    runs, lock error 115.3 ps and
                                       correction_error_pct 23.6 % miss
=====================  ==============  ==========================================

Every model and loop bench run above passed the new start check. The
figures of the crossings are given in the crossings document, section 5.
The pfd bench took 91.9 and 94.3 CPU s at tt_027C_1v80 before and after the
fix in one pair of runs, and 59.1 and 54.2 s in a second pair, and the model
bench 174.1 and 203.5 s, then 133.6 and 130.9 s. The machine's speed drifted
by more than the difference, so the fix adds no CPU time that these runs can
resolve.

The fine window's late side moved by one step of the bench's bisection at
ss_125C_1v71 (83.75 to 86.25 ps) and at ff_125C_1v71 (81.25 to 83.75 ps
against the crossings document, section 2). The bench reads the late side in
the first cycle of each trial and the early side in the second. Copies of
the bench's deck at ss_125C_1v71 with eight bisection steps in place of four
read the late side at 84.45 ps before the fix and 86.48 ps after it, and the
early side at 84.30 ps in both. With the two sides swapped between the
cycles, the fixed cell read the late side at 84.45 ps in the second cycle
and the early side at 85.39 ps in the first. The first cycle after en
therefore reads 1 to 2 ps wider than the second on either side. The window
servo's vc is 3.7 mV higher in that cycle (1.0983 against 1.0946 V), which
slows every ramp. The old
operating point left fbq at 0.81 V, which pulled the feedback ramps' sink
gate (nfb) 0.14 mV under the reference's (nref) in that cycle and offset the
late side by chance. With the fix both sink gates read 826.84 mV. The late
side printed by the bench is therefore about 2 ps above the settled window at
ss_125C_1v71, which is within the 3 ps of servo dither recorded in the
failure note on the lock windows at the crossings, and the bench was left as
it is.

The cell change also moved the model bench's figures at tt_027C_1v80,
through the pump charge fixture's step control alone (failure note on the
charge fixture's scatter).
