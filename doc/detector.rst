.. ===========================================================================
.. detector.rst      Detector testbench: static phase error, trim and spur
.. ===========================================================================

Detector testbench
==================

1. Design
---------

The detector testbench (``benches/detector.py``) shows on transistors that the
monitor-driven trim removes the loop's static phase error. It holds the
detector, pump, filter and bias cells, the ring as the filter's load and the
three monitor cells, and it runs the trim logic (olomark_trim) through
Verilator on the monitor's own readings. Every figure comes from the schematic
with estimated wire loads. No cell is drawn yet.

The static phase error is the feedback-to-reference interval t_fb - t_ref at
which the net pump charge per reference cycle is zero, with the filter at its
lock voltage. It is read on the nets ref and fb, which the detector and the
monitor share as in the top level. A positive trim code adds source current
into the filter, so the balance needs a longer down pulse and the error moves
negative by about 4 ps a code.

The testbench works in the following steps at each corner.

#. The ring finds its band and gain (section 3).
#. The monitor's packets are measured (section 5).
#. A short pump-balance run gives the net charge against the offset at
   code 0, and the idle pump current of each code moves that curve
   (section 4).
#. olomark_trim runs until it reports done, on readings iterated from the
   packets through olomark_tmon (section 5).
#. A lock run at the trimmed code measures its zero once more and the ripple
   on vctrl, which with the ring's gain gives the spur (section 6).

2. Circuit
----------

The deck is given below. Supplies and register codes are ideal sources, and
the feedback source is seen through 50 Ohm. vsense is a 0 V source that reads
the pump current into the filter and stands in for no circuit.

===========  ===================================================  ===========================
Instance     Connection                                            Drive or load
===========  ===================================================  ===========================
bias         en high, pump and ring outputs used                    monitor and comparator
                                                                    mirrors into the monitor
ref, fb      pulse sources, 100 ps edges, each through two kit      pfd and monitor inputs,
             inverters (sky130_fd_sc_hd__inv_2)                     5 fF of routing each
pfd          en raised on a falling reference edge                  pump switches
cp           Icp code 9, trim code as set                           filter through vsense
lpf          hold, hold_up, hold_down low                           ring input, 3 fF routing
vco          band of 1200 MHz, en low                               filter load only
tmon         preset held, zero and swap low                         load on ref and fb
===========  ===================================================  ===========================

The ring is stopped in the pump runs, because a running ring would set a
1.2 GHz time step. Its input device stays on vctrl as the filter's load. The
monitor comes first after the shared stimulus devices, in the order of its own
packet decks, so that a mismatch sample draws the same monitor in every deck.

The simulator runs at reltol 1e-4 (see the failure note on the session
options). At ff_n40C_1v89 that puts the zero about 1 ps from a run at 3e-5.

3. Ring gain
------------

The ring (cells/vco.spice) is loaded as in the loop, by the buffer into
250 fF, the first divider cell and 8 fF of routing, with its bias from the bias
cell. A binary search at vctrl = vmid finds the band nearest 1200 MHz, as the
band search does with the filter held at vmid. Two runs at vmid - 0.1 V and
vmid + 0.1 V give the gain Kvco as their difference over 0.2 V, and a
quadratic through the three points gives the lock voltage. Each run measures
the last six periods and must show its two halves within 0.3 %, or it is
repeated twice as long.

4. Pump balance
---------------

The net charge per cycle is the integral of the vsense current from half a
period before each reference edge to half a period after it, on the
simulator's own time points. The pump runs at the nominal Icp code of 9.

The balance at code 0 is one transient, which pauses after each group of
cycles so that the testbench can read them and plan the next feedback edges.
The feedback runs at -20 ps for three cycles after enable and is read on the
third, then at 0 ps and +20 ps for one cycle each. The -20 ps point is taken
when its last two cycles agree within 0.1 fC. A charge that alternates from
one cycle to the next is taken as the mean of the last two cycles, once the
last agrees with the one two cycles before. Otherwise up to three more cycles
are run at that offset, and the run fails if they still do not settle. At
reltol 1e-4 single cycles scatter by up to 0.15 fC (failure note on the
settling check).

The charge is not linear in the offset (see the failure note on the balance
curvature), so the zero is found by piecewise interpolation. When the zero of
code 0 lies outside -20 to +20 ps, the same transient goes on with two more
offsets, 12 ps either side of it. The first is read on its second cycle and
under the same settling rule, the second on its first cycle.

The trim DAC is a set of current sources into vctrl that the pulses do not
switch. Its idle current at each code is read at the operating point of a
transient whose .ic holds vctrl at the lock voltage, with the detector
disabled. The zero at a code is the zero of code 0's charge curve shifted by
the difference of idle currents times the reference period.

5. Monitor reading and trim
---------------------------

The monitor's packets are measured in the same run on the time-monitor
testbench's packet deck, grid and step control (``benches/timemon.py``). The
comparator threshold comes from a staircase of seven levels 20 mV apart about
vmid. A threshold 15 mV off moves no reading by more than 0.25 ps, so a finer
staircase is not needed. Each reading, the zero reading with it, is iterated
from the packet model through olomark_tmon in Verilator, which returns the
reading in 0.25 ps and its flags.

The trim harness (``tb/trim``) runs olomark_trim alone from reset and start. A
stand-in for olomark_tmon answers tmon_start as olomark_tmon does, busy for a
whole measurement (16409 clocks) and then valid with the next reading. When the
trim asks for a reading that it has not been given, the harness prints the trim
code and stops, the testbench computes the reading at that code, and the
harness is run again from reset with one more reading. The run ends at done,
with cal_done, cal_fail or monitor flags.

6. Lock run and spur
--------------------

The lock run sets the trimmed code and the feedback at its predicted zero for
four cycles. Its last two cycles give the net charge, which moves the zero by
charge over the local slope (balance_residual_ps), and the corrected zero is
spe_after_ps. The ripple is the amplitude V1 of the component of vctrl at the
reference frequency over each of those two whole cycles, with the drift over
the cycle removed, and the larger one is used. The sideband of that FM on the
ring is

    spur_dbc = 20 log10(Kvco V1 / (2 fref))

with fref = 50 MHz.

7. Mismatch samples
-------------------

signoff sets SIGNOFF_SEED for a mismatch sample. A sample runs only what the
row spe_after_trim_mismatch needs: no ring runs and no lock run. The filter is
held at vmid, where the band search leaves it, and spe_after_ps is the
interpolated zero at the trimmed code. vmid is read at the operating point of
the packet run, which holds the same bias cell first, so the pump deck is
parsed only once. The two operating points agree within 1 uV
(tt_027C_1v80, schematic).

8. Figures
----------

The testbench prints the figures below.

======================  ====================================================
Figure                  Meaning
======================  ====================================================
spe_before_ps           Magnitude of the static phase error at code 0, ps
spe_after_ps            Magnitude at the code that the trim reached, ps
spe_before_signed_ps    Signed error at code 0, ps
spe_after_signed_ps     Signed error at the trimmed code, ps
trim_code               Code at done
trim_readings           Monitor readings that the trim took
cal_done, cal_fail      Trim status at done
monitor_flags           Flags the trim collected (run, zero, strobe, saturated)
reading_before_ps       Monitor reading at code 0, ps
reading_error_ps        That reading less the error it read, ps
balance_gain_ua         Slope of net charge against offset at code 0's zero
trim_step_ps            Error removed per code from code 0 to the trimmed code
vctrl_v                 Filter voltage of the pump runs
band_1200               Band nearest 1200 MHz at vmid (corners)
kvco_mhz_per_v          Ring gain at that band (corners)
ripple_uv               V1 at the trimmed code (corners)
spur_dbc                Reference spur (corners)
balance_residual_ps     Lock-run zero less the interpolated zero (corners)
======================  ====================================================

9. Results
----------

The figures below come from one run of the testbench at each corner at pump
code 9 (``signoff sim -j 1 signoff/olomark.toml detector --corner CORNER``),
on the cells as committed and on the schematic with wire loads. The tt run
is the nominal run of ``--samples 5``. The monitor readings are the packet
iteration through olomark_tmon described in section 5, not a transistor
reading.

==========================  ==============  ==============  ==============
Figure                      tt_027C_1v80    ss_125C_1v71    ff_n40C_1v89
==========================  ==============  ==============  ==============
Static error at code 0, ps  -4.80           -14.58          +13.23
Monitor reading, ps         -3.00           -14.75          +14.00
Second code and its error   -1, -1.01 ps    -4, +0.38 ps    4, -2.96 ps
Trimmed code                -1              -4              3
Static error after trim     -2.34 ps        -3.01 ps        +0.52 ps
balance_residual_ps         -1.33           -3.39           -0.74
balance_gain_ua             82.4            62.1            105.3
Band, Kvco (MHz/V)          40, 377.8       45, 280.4       43, 755.9
vctrl_v                     0.892           0.841           0.988
ripple_uv                   226.9           372.3           351.0
spur_dbc                    -61.3           -59.6           -51.5
CPU time, s                 303             258             338
==========================  ==============  ==============  ==============

Every run ended with cal_done after two readings and no monitor flag. Both
rows hold at every corner. spe_after_ps is at most 3.0 ps against 25 ps, and
the spur is at most -51.5 dBc against -35 dBc and under the -45 dBc of the
budget. The error before trim is at most 14.6 ps, inside the 40 ps of the
budget, and the monitor read it within 1.8 ps.

The mismatch samples at tt_027C_1v80 (``--samples 5``, samples 1 to 5)
give the figures below.

======  ===============  =============  =============  ===========  ========  ======
Sample  Error at code 0  Reading        Codes read     Final code   After     CPU s
======  ===============  =============  =============  ===========  ========  ======
1       -5.04 ps         -6.75 ps       0, -2          -1           -0.01 ps  208
2       -7.83 ps         -5.75 ps       0, -1          -1           -3.43 ps  169
3       -25.64 ps        -24.50 ps      0, -6          -6           -2.07 ps  224
4       -44.30 ps        -43.50 ps      0, -11         -11          -1.02 ps  254
5       +40.17 ps        +40.00 ps      0, 10          10           +1.45 ps  268
======  ===============  =============  =============  ===========  ========  ======

The row spe_after_trim_mismatch holds, with 3.43 ps at most. The error before
trim spans -44.30 to +40.17 ps over the samples and exceeds the 40 ps of the
budget in samples 4 and 5. Every sample ended with cal_done after two
readings and no monitor flag, and the monitor read each error at code 0
within 2.1 ps.

Each run prints its own CPU time with that of its simulations. These runs
were made through signoff two at a time on the shared 8-core machine, beside
other runs, where the same deck takes up to half as long again as on an idle
machine. A first run of every case before the alternation rule of section 4
was added gave the same figures at the three corners and in samples 1 to 4,
in 212, 199 and 381 CPU s at tt, ss and ff and 220 to 261 s a sample, and
stopped in sample 5. The steps of a run at tt_027C_1v80 took the CPU time below (code 7,
direct run beside a second testbench run).

======================  ======  =================================
Step                    CPU s   Time points
======================  ======  =================================
ring band and gain      38      8 transients
threshold staircase     8       834
packet run              126     16766
pump balance            77      1571 (no widening)
idle currents           5       3 operating points
lock run                50      1076
whole run               310
======================  ======  =================================

A mismatch sample runs the threshold staircase, the packets, the balance and
the idle currents, and a corner adds the ring and the lock run. The packet
run is the largest step of every run (failure note "Detector testbench took
more than its CPU share").

9.1 Runs at pump code 7
~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the testbench at pump code 7, before the
balance was run as one paused transient, with five lock cycles and a
25-level threshold staircase. They are kept for comparison.

==========================  ==============  ==============  ==============
Figure                      tt_027C_1v80    ss_125C_1v71    ff_n40C_1v89
==========================  ==============  ==============  ==============
Static error at code 0, ps  -12.76          -27.90          5.08
Trimmed code                -3              -8              1
Static error after trim     -2.57 ps        -3.19 ps        -0.22 ps
spur_dbc                    -59.3           -57.8           -58.8
CPU time, s                 396             327             343
==========================  ==============  ==============  ==============

The mismatch samples 1 to 5 at tt_027C_1v80 gave -13.65, -15.93, -33.75,
-63.95 and +24.75 ps before trim and +0.84, -2.74, -1.94, -2.04 and -1.29 ps
after it, in 295 to 334 CPU s a sample.

10. Limits of the method
------------------------

The ring is stopped in the pump runs, so the filter sees the gate capacitance
of an idle V-to-I device rather than of a running one. That device has about
2 um2 of gate against the 1 pF of C2.

A mismatch sample holds the filter at vmid rather than at its lock voltage,
because it runs no ring. At tt_027C_1v80 the two lie 27 mV apart (0.864 V
against 0.892 V). A sample also has no lock run, so its
spe_after_ps is the interpolated zero, which the lock runs at the corners
moved by -3.4 to -0.7 ps.

The pump runs at reltol 1e-4, where the charge of a single cycle scatters by
up to about 0.07 fC about its mean and the edge times at the nets by up to
1 ps from one run to another. Every static error therefore carries about
1 ps of numerical scatter, and a change that only moves the time steps can
move it by as much.

The monitor's readings come from its measured packets, iterated through the
reading logic. No whole 4096-cycle reading runs on transistors here.

The spur uses the ring's gain on the schematic. The extracted ring is not drawn
yet, so the row's gain from an extracted oscillator is still open.
