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
#. Short pump-balance runs give the net charge against the offset at code 0,
   and the idle pump current of each code moves that curve (section 4).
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
cp           Icp code 7, trim code as set                           filter through vsense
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
simulator's own time points. One transient at code 0 runs the feedback at
-20 ps for three cycles after enable, then 0 ps and +20 ps for one cycle each,
and reads the last -20 ps cycle and the other two. The first cycles after
enable differ by up to 0.05 fC, the first cycle after a change of offset by
about 0.04 fC, which is about 0.5 ps.

The charge is not linear in the offset (see the failure note on the balance
curvature), so the zero is found by piecewise interpolation. When the zero of
code 0 lies outside -20 to +20 ps, a second transient reads two more offsets,
12 ps either side of it.

The trim DAC is a set of current sources into vctrl that the pulses do not
switch. Its idle current at each code is read at the operating point of a
transient whose .ic holds vctrl at the lock voltage, with the detector
disabled. The zero at a code is the zero of code 0's charge curve shifted by
the difference of idle currents times the reference period.

5. Monitor reading and trim
---------------------------

The monitor's packets are measured in the same run by the time-monitor
testbench's own functions (``measure_packets`` in ``benches/timemon.py``, with
the coarse comparator threshold and the reading bench's step control). Each
reading, the zero reading with it, is iterated from the packet model through
olomark_tmon in Verilator, which returns the reading in 0.25 ps and its
flags.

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
five cycles. Its last two cycles give the net charge, which moves the zero by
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

The figures below come from one run of the testbench at each corner
(``signoff sim signoff/olomark.toml detector --corner CORNER --samples 0``)
on the cells as committed, on the schematic with wire loads. The monitor
readings are the packet iteration through olomark_tmon described in section 5,
not a transistor reading.

==========================  ==============  ==============  ==============
Figure                      tt_027C_1v80    ss_125C_1v71    ff_n40C_1v89
==========================  ==============  ==============  ==============
Static error at code 0, ps  -12.76          -27.90          5.08
Monitor reading, ps         -10.75          -28.00          6.00
Second code and its error   -3, -0.97 ps    -7, -2.14 ps    2, -3.63 ps
Trimmed code                -3              -8              1
Static error after trim     -2.57 ps        -3.19 ps        -0.22 ps
balance_residual_ps         -1.59           -4.71           -1.19
balance_gain_ua             65.3            49.3            83.9
Band, Kvco (MHz/V)          40, 377.8       45, 280.4       43, 755.9
vctrl_v                     0.892           0.841           0.988
ripple_uv                   286.1           461.9           151.1
spur_dbc                    -59.3           -57.8           -58.8
CPU time, s                 396             327             343
==========================  ==============  ==============  ==============

Every run ended with cal_done after two readings and no monitor flag. Both
rows hold at every corner. spe_after_ps is at most 3.2 ps against 25 ps, and
the spur is at most -57.8 dBc against -35 dBc and under the -45 dBc of the
budget. The error before trim is at most 27.9 ps, inside the 40 ps of the
budget, and the monitor read it within 2.1 ps.

The mismatch samples at tt_027C_1v80 (``--samples 5``, samples 1 to 5)
give the figures below.

======  ===============  =============  =============  ===========  ========
Sample  Error at code 0  Reading        Codes read     Final code   After
======  ===============  =============  =============  ===========  ========
1       -13.65 ps        -15.50 ps      0, -4          -3           +0.84 ps
2       -15.93 ps        -14.00 ps      0, -3          -3           -2.74 ps
3       -33.75 ps        -32.75 ps      0, -8          -8           -1.94 ps
4       -63.95 ps        -63.00 ps      0, -16         -15          -2.04 ps
5       +24.75 ps        +24.50 ps      0, 6           6            -1.29 ps
======  ===============  =============  =============  ===========  ========

The row spe_after_trim_mismatch holds, with 2.74 ps at most. The error before
trim spans -63.95 to +24.75 ps over the samples and exceeds the 40 ps of the
budget in sample 4. Every sample ended with cal_done after two readings and no
monitor flag. The samples took 295, 287, 334, 315 and 302 CPU s.

Each run prints its own CPU time with that of its simulations. These runs
were made two at a time on the shared 8-core machine at a load average of
eight to eleven, where the same deck takes up to half as long again as on an
idle machine. The last whole CI run gave 282, 336 and 386 s at the corners
and 210 to 314 s a sample. The pump deck is now parsed once a run, which
saved 21 CPU s in a pair of runs side by side, and the figures above are the
same as before that change (failure note "Detector testbench took more than
its CPU share"). A run still takes more than the 3 minutes a corner that
the CPU plan gives this testbench, mostly in the monitor's packet run.

The trim DAC is monotonic over every code, and code 0 leaves less than a
fifth of a unit in the filter at the corners and the crossings (pump bench,
schematic). Its first version was not monotonic at the carry into bit 6, and
its code 0 left 47 nA (3.6 units) in the filter at tt_027C_1v80, which was
most of the error before trim in the earlier runs below.

9.1 Earlier runs
~~~~~~~~~~~~~~~~

The figures below come from the same testbench on the earlier cells, before
the offset trim was rebuilt from equal units and before the detector's window
servo, the ring's bias chain and the monitor's delay reference were changed.
They are kept for comparison.

==========================  ==============  ==============  ==============
Figure                      tt_027C_1v80    ss_125C_1v71    ff_n40C_1v89
==========================  ==============  ==============  ==============
Static error at code 0, ps  -17.46          -54.46          -15.25
Monitor reading, ps         -16.50          -54.00          -15.75
Second code and its error   -4, -3.14 ps    -13, -4.90 ps   -4, -2.04 ps
Trimmed code                -5              -14             -5
Static error after trim     -4.09 ps        -1.30 ps        -3.90 ps
balance_residual_ps         -1.09           -2.74           -0.30
balance_gain_ua             62.5            45.4            76.5
Band, Kvco (MHz/V)          41, 353.3       45, 255.5       33, 385.9
vctrl_v                     0.888           0.763           0.930
ripple_uv                   190.5           545.2           175.9
spur_dbc                    -63.4           -57.1           -63.4
CPU time, s                 289             308             335
==========================  ==============  ==============  ==============

The five mismatch samples at tt_027C_1v80 (``--samples 5``) gave the figures
below on the earlier cells.

======  ===============  =============  =============  ===========  ========
Sample  Error at code 0  Reading        Codes read     Final code   After
======  ===============  =============  =============  ===========  ========
1       -61.03 ps        -61.50 ps      0, -15         -15          -0.16 ps
2       -35.53 ps        -35.25 ps      0, -9          -11          +5.82 ps
3       -57.62 ps        -58.50 ps      0, -15         -15          +0.09 ps
4       +1.78 ps         +1.25 ps       0, 0           0            +1.78 ps
5       -55.21 ps        -56.25 ps      0, -14         -14          +0.19 ps
======  ===============  =============  =============  ===========  ========

The row spe_after_trim_mismatch holds, with 5.82 ps at most. The error before
trim exceeds the 40 ps of the budget in samples 1, 3 and 5. The samples took
242, 173, 199, 176 and 213 s of CPU time, read from the times of their
files, since one ngspice process ran at a time.

10. Limits of the method
------------------------

The ring is stopped in the pump runs, so the filter sees the gate capacitance
of an idle V-to-I device rather than of a running one. That device has about
2 um2 of gate against the 1 pF of C2.

A mismatch sample holds the filter at vmid rather than at its lock voltage,
because it runs no ring. In the earlier runs at tt_027C_1v80 the two lay
24 mV apart. A sample also has no lock run, so its spe_after_ps is the
interpolated zero, which the lock runs at the corners moved by -4.7 to
-1.2 ps.

The monitor's readings come from its measured packets, iterated through the
reading logic. No whole 4096-cycle reading runs on transistors here.

The spur uses the ring's gain on the schematic. The extracted ring is not drawn
yet, so the row's gain from an extracted oscillator is still open.
