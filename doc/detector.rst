.. ===========================================================================
.. detector.rst      Detector testbench: static phase error, trim and spur
.. ===========================================================================

Detector testbench
==================

1. Design
---------

The detector testbench (``benches/detector.py``) shows on transistors that the
monitor-driven trim removes the loop's static phase error, and how far that
error moves again when vctrl drifts across the control window after the trim.
It holds the detector, pump, filter and bias cells, the ring as the filter's
load and the three monitor cells, and it runs the trim logic (olomark_trim)
through Verilator on the monitor's own readings. Every figure comes from the
schematic with estimated wire loads. No cell is drawn yet.

The static phase error is the feedback-to-reference interval t_fb - t_ref at
which the net pump charge per reference cycle is zero. It is read on the nets
ref and fb, which the detector and the monitor share as in the top level. A
positive trim code adds source current into the filter, so the balance needs
a longer down pulse and the error moves negative by about 4 ps a code.

The testbench works in the following steps at each corner.

#. The ring finds its band, gain and lock voltage (section 3).
#. The monitor's packets are measured (section 5).
#. A paused pump-balance run at pump code 9 gives the net charge against the
   offset at trim code 0, and the idle pump current of each trim code moves
   that curve (section 4).
#. olomark_trim runs until it reports done, on readings iterated from the
   packets through olomark_tmon (section 5).
#. The same run goes on at the trimmed code, at the lock voltage for the
   error after trim and the ripple (section 6), and then at 0.45 V, vmid and
   vdd - 0.45 V (section 7).
#. Pump codes 3 and 15 each get a run of their own in the same session, with
   their own balance, trim and window points (section 7).

2. Circuit
----------

The deck is given below. Supplies and register codes are ideal sources. The
reference and the feedback come from piecewise-linear sources with 100 ps
edges, each through two kit inverters (sky130_fd_sc_hd__inv_2), and the
feedback source is seen through 50 Ohm. vsense is a 0 V source that reads the
pump current into the filter and stands in for no circuit.

===========  ===================================================  ===========================
Instance     Connection                                            Drive or load
===========  ===================================================  ===========================
bias         en high, pump and ring outputs used                    monitor and comparator
                                                                    mirrors into the monitor
ref          high for 10 ns every 20 ns                             pfd and monitor inputs,
                                                                    5 fF of routing
fb           the divider's pulse at N = 24, high for one clk2       pfd and monitor inputs,
             period (3.33 ns)                                       5 fF of routing
pfd          en raised on a falling reference edge                  pump switches
cp           pump code 9, 3 or 15, trim code as set                 filter through vsense
lpf          hold, hold_up, hold_down low                           ring input, 3 fF routing
vco          band of 1200 MHz, en low                               filter load only
tmon         preset held, zero and swap low                         load on ref and fb
move         bench source to vctrl and to the node of C1, each      open (1 TOhm) in every
             through a resistor                                     cycle read
===========  ===================================================  ===========================

The ring is stopped in the pump runs, because a running ring would set a
1.2 GHz time step. Its input device stays on vctrl as the filter's load. The
monitor comes first after the shared stimulus devices, in the order of its own
packet decks, so that a mismatch sample draws the same monitor in every deck.

The pump runs are simulated at reltol 1e-4 with device bypass (failure notes
on the session options and on the run time). At ff_n40C_1v89 the tolerance
puts the zero about 1 ps from a run at 3e-5, and bypass moves each static
error by up to 1.1 ps.

Every operating point of the pump deck starts from the node voltages of a
checked operating point at pump code 9 and trim code 0, written into the deck
as .nodeset lines, and the deck carries rshunt=1e12 (1 TOhm from every node
to ground). Without both, dynamic gmin stepping failed at some pump and trim
codes of the present pump and true gmin stepping returned a false state
(failure note "False operating points on the new pump"). The first point of
every run and every idle point must have ref and fb within 0.1 V of ground
and at most 20 uA into the filter. A false one is taken once more from a
freshly read deck, and the testbench stops if it is still false.

3. Ring gain
------------

The ring (cells/vco.spice) is loaded as in the loop, by the buffer into
250 fF, the first divider cell and 8 fF of routing, with its bias from the
bias cell. A search at vctrl = vmid finds the lowest band that reaches
1200 MHz, and the nearer of it and the band below is used, as the band search
does with the filter held at vmid. The search bisects the bands, and once a
band has been read on either side of the target it aims each split by
interpolating between them, because the bands are nearly evenly spaced. It
reads four bands at each corner where plain bisection read six, and it
returns the band that bisection returns wherever the frequency rises with the
band. Two runs at vmid - 0.1 V and vmid + 0.1 V give the gain Kvco as their
difference over 0.2 V, and a quadratic through the three points gives the
lock voltage. Each run measures the last six periods and must show its two
halves within 0.3 %, or it is repeated twice as long.

Each run starts from the ring's balanced DC operating point, which includes
the settled floor filter (about 15 MOhm and 3.4 pF), and the ring starts
itself within 3 to 5 ns. The floor node must lie within 1 mV of ibias at the
start of every run, or the testbench stops. The floor filter passes no DC
current, so ibias is its settled value, and 1 mV moves the ring by about
0.1 %. A held stage made the operating point fall back to a 3 ns transient at
ff_n40C_1v89, which left the floor 0.149 V low (failure note "Ring gain read
on an unsettled floor at the fast cold corner").

4. Pump balance
---------------

The net charge per cycle is the integral of the vsense current from half a
period before each reference edge to half a period after it, on the
simulator's own time points.

The balance at pump code 9 and trim code 0 is one transient, which pauses
after each group of cycles so that the testbench can read them and plan the
next edges. The feedback runs at -20 ps for three cycles after enable and is
read on the third, then at 0 ps and +20 ps for one cycle each. A point is
taken when its last two cycles agree within 0.1 fC. A charge that alternates
from one cycle to the next is taken as the mean of the last two cycles, once
the last agrees with the one two cycles before. Otherwise up to three more
cycles are run at that offset, and the run fails if they still do not
settle. Every point is judged on cycles of its own, never on a cycle of the
point before it.

The charge is not linear in the offset (failure note on the balance
curvature), so the zero is found by piecewise interpolation. When the zero of
code 0 lies outside -20 to +20 ps, the same transient goes on with two more
offsets, 12 ps either side of it.

The trim DAC is a set of current sources into vctrl that the pulses do not
switch. Its idle current at each code is read at the operating point of a
transient whose .ic holds vctrl at the lock voltage, with the detector
disabled, in a second session of the same deck, so that the paused run goes
on. At trim code 0 it is the first point of the pump code's own run, which
starts from that operating point. The zero at a trim code is the zero of code
0's charge curve shifted by the difference of idle currents times the
reference period.

Edges not yet planned are held 2 ns early, because ngspice keeps the next
breakpoint of an altered source and steps over a new edge that comes before
it. Each alter leaves out the cycles already run and holds four spare edges,
because ngspice drops a command line of about 8000 characters without a
message (failure note "Feedback waveform dropped by a long alter line").

5. Monitor reading and trim
---------------------------

The monitor's packets are measured in the same run on the time-monitor
testbench's packet deck, grid and step control (``benches/timemon.py``). The
comparator threshold comes from a staircase of seven levels 20 mV apart about
vmid. A threshold 15 mV off moves no reading by more than 0.25 ps. Each
reading, the zero reading with it, is iterated from the packet model through
olomark_tmon in Verilator, which returns the reading in 0.25 ps and its flags.

The trim harness (``tb/trim``) runs olomark_trim alone from reset and start. A
stand-in for olomark_tmon answers tmon_start as olomark_tmon does, busy for a
whole measurement (16409 clocks) and then valid with the next reading. When the
trim asks for a reading that it has not been given, the harness prints the trim
code and stops, the testbench computes the reading at that code, and the
harness is run again from reset with one more reading. The run ends at done,
with cal_done, cal_fail or monitor flags. Each pump code is trimmed in this way
at the lock voltage, as the chip trims it.

6. Lock point and spur
----------------------

The balance run goes on at the trimmed code, with the feedback at its
predicted zero, until two cycles agree. The zero of that point on the balance
curve is spe_after_ps, and its difference from the prediction is
balance_residual_ps. The ripple is the amplitude V1 of the component of vctrl
at the reference frequency over each cycle read, with the drift over the
cycle removed, and the larger one is used. The sideband of that FM on the
ring is

    spur_dbc = 20 log10(Kvco V1 / (2 fref))

with fref = 50 MHz.

7. Window grid
--------------

After the trim at the lock voltage the run moves vctrl to 0.45 V, vmid and
vdd - 0.45 V in turn and reads the static error there at the trimmed code. For
each move the reference and the feedback stay quiet for 16 cycles, while a
bench source holds vctrl and the node of C1 at the new voltage through 10 Ohm.
The source is opened (1 TOhm) 2.5 ns before the next reference edge, and
vctrl must then lie within 1 mV of its point. The quiet cycles are needed
because the pump's dummy buffer takes about 300 ns to follow a step of
0.44 V at tt. With live cycles instead, the first cycles after the move read
51.7 to 15.8 fC and did not settle (failure note "Pump unsettled after a step
of vctrl").

A point is read at the predicted zero of the trimmed code. Its charge moves
the balance curve of that pump code, and the zero of the moved curve is the
static error (the balance's own gain converts the charge). When that zero
lies more than 5 ps beyond the curve's offsets, the filter is driven back to
its point for six quiet cycles and the point is read again at that zero, and
the zero of the two reads is the result. A read far from its zero moves vctrl
by about 0.7 mV a cycle, so its cycles need only agree within 5 % of their
charge. A third read at the low end moved the result by 4 % (-385 against
-369 ps at tt, -482 against -464 ps at ff, pump code 9), so a point of
several hundred picoseconds carries a few percent of error, and a point near
25 ps, read within a few picoseconds of its zero, carries about 1 ps.

Pump codes 3 and 15 each start a transient of their own in the same session.
The pump's trim reference takes microseconds to follow a change of the pump
code (failure note "Pump code changed inside a balance run"), so a code
cannot be changed inside a run. Each of these runs reads two balance points
at trim code 0, the first at code 9's zero after three settling cycles and
the second 20 ps toward the zero that code 9's curve gives when scaled by the
code, or on that zero when it lies further. The trim, the idle currents and
the three window points follow as for code 9. Their error after trim at the
lock voltage is the interpolated zero, as in a mismatch sample.

spe_window_ps is the largest magnitude over the nine points. The lock-voltage
points are not part of it.

8. Mismatch samples
-------------------

signoff sets SIGNOFF_SEED for a mismatch sample. A sample runs only what the
row spe_after_trim_mismatch needs: the balance at code 9 and the trim, with no
ring runs, no lock point and no window grid. The filter is held at vmid, where
the band search leaves it, and spe_after_ps is the interpolated zero at the
trimmed code. vmid is read at the operating point of the packet run, which
holds the same bias cell first, so the pump deck is parsed only once. With
``--grid`` (make detector-grid) a sample runs the lock point and the window
grid as well, about vmid.

9. Figures
----------

The testbench prints the figures below. The per-point lines of the grid and of
each trim go to stderr.

============================  ==================================================
Figure                        Meaning
============================  ==================================================
spe_before_ps                 Magnitude of the static phase error at trim code 0
spe_after_ps                  Magnitude at the trimmed code, at the lock voltage
spe_before_signed_ps          Signed error at trim code 0, ps
spe_after_signed_ps           Signed error at the trimmed code, ps
trim_code                     Trim code at done
trim_readings                 Monitor readings that the trim took
cal_done, cal_fail            Trim status at done
monitor_flags                 Flags the trim collected (run, zero, strobe, saturated)
reading_before_ps             Monitor reading at trim code 0, ps
reading_error_ps              That reading less the error it read, ps
balance_gain_ua               Slope of net charge against offset at code 0's zero
trim_step_ps                  Error removed per trim code
vctrl_v                       Lock voltage, or vmid in a sample
band_1200                     Band nearest 1200 MHz at vmid (corners)
kvco_mhz_per_v                Ring gain at that band (corners)
vmid_v                        vmid of the ring's operating point (corners)
floor_offset_mv               Largest distance of the ring's floor from ibias
ripple_uv                     V1 at the trimmed code
spur_dbc                      Reference spur (corners)
balance_residual_ps           Lock-point zero less the interpolated zero
spe_window_ps                 Largest magnitude over the window grid
spe_window_code, _vctrl_v     Pump code and vctrl of that point
spe_codeC_P_ps                Signed error at pump code C (3, 9, 15) and point P
                              (low, mid, high)
spe_before_codeC_ps           Error at trim code 0 for pump codes 3 and 15
trim_code_codeC               Trim code reached at pump codes 3 and 15
cal_done_codeC                Trim status at pump codes 3 and 15
spe_after_codeC_ps            Interpolated error after trim at the lock voltage
============================  ==================================================

10. Results
-----------

The figures below come from one run of the testbench at each corner at
commit 19bcdc6, on the schematic with wire loads. The runs are the corner
runs of ``make detector-grid`` (section 12), which run the same computation
as ``signoff sim signoff/olomark.toml detector --corner CORNER``, two at a
time. The cells are those of main at commit b9ddb4c: the pump with the
class-AB dummy buffer and self-cascoded mirrors, the detector whose window
edge flops clear while en is low, and the monitor whose delay ramp is held
from the feedback edge. The monitor readings are the packet iteration through
olomark_tmon described in section 5, not a transistor reading. The testbench
at commit b268545 gave every figure of the two tables below but the CPU time
again to the last printed digit, in one ``signoff sim`` run at each corner
(section 14).

==============================  ==============  ==============  ==============
Figure                          tt_027C_1v80    ss_125C_1v71    ff_n40C_1v89
==============================  ==============  ==============  ==============
Static error at trim code 0     +4.32 ps        +9.94 ps        -4.72 ps
Monitor reading                 +4.50 ps        +8.25 ps        -5.25 ps
Trimmed code                    1               2               -1
Static error after trim         -1.15 ps        +2.79 ps        -0.03 ps
balance_residual_ps             -1.66           +0.04           -0.18
balance_gain_ua                 82.0            62.5            86.7
Band, lock voltage              40, 0.892 V     45, 0.841 V     32, 0.839 V
Kvco over vmid +- 0.1 V         377.7 MHz/V     280.2 MHz/V     458.9 MHz/V
Kvco at the lock voltage        377.7 MHz/V     280.9 MHz/V     459.1 MHz/V
vmid                            0.864 V         0.797 V         0.907 V
Floor from ibias                12.1 uV         58.3 uV         12.8 uV
ripple_uv                       126.3           181.3           149.9
spur_dbc                        -66.43          -65.88          -63.25
spe_window_ps                   57.4            65.0            68.8
CPU time                        272 s           259 s           339 s
==============================  ==============  ==============  ==============

Every trim ended with cal_done and no monitor flag. The rows spe_after_trim
and reference_spur hold at every corner, with 2.79 ps and -63.25 dBc at
worst. The row spe_window fails at every corner.

The window grid is given below in ps, with the trim code of each pump code and
its error at trim code 0 and after trim at the lock voltage. The error after
trim at code 9 is the lock point, and at codes 3 and 15 the interpolated zero.

=======  ====  =====  =======  ========  =======  ========  ========
Corner   Code  Trim   Before   After     0.45 V   vmid      vdd-0.45
=======  ====  =====  =======  ========  =======  ========  ========
tt       3     -8     -32.96   +1.28     +28.25   -2.49     +57.42
tt       9     1      +4.32    -1.15     -2.08    -0.93     +20.38
tt       15    2      +8.92    +1.65     -2.57    +2.11     +19.65
ss       3     -7     -22.07   +0.66     +8.85    -3.04     +64.97
ss       9     2      +9.94    +2.79     -1.55    +1.02     +27.72
ss       15    4      +15.17   +1.70     -2.17    +1.20     +29.49
ff       3     -7     -36.66   -0.80     +68.85   +0.61     +49.37
ff       9     -1     -4.72    -0.03     +9.54    +3.50     +22.74
ff       15    0      +1.92    +1.92     +6.45    +3.71     +20.87
=======  ====  =====  =======  ========  =======  ========  ========

Every vmid point holds, within 3.7 ps. At vdd - 0.45 V the error reads +19.7
to +65.0 ps, and it passes 25 ps at code 3 at every corner and at codes 9 and
15 at ss. At 0.45 V only code 3 misses, at tt and
ff. Code 3 moves two to three times as far as codes 9 and 15, so the part
that remains is mostly a charge that does not scale with Icp. The failure
note "Static error moves out of 25 ps across the control window" holds the
figures on both pumps.

10.1 Runs on the first pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the testbench at commit 83ef67a on the pump and
detector of commit aa8f3c3 and the monitor cells of main at commit 2015bd3
(``signoff sim signoff/olomark.toml detector --corner CORNER -j 1 --samples
0``, and the tt run as the nominal run of ``--samples 5 -j 2``). The pump
deck then ran without the shunt and the nodesets of section 2. They show the
fault of the design review, section 5, T1.

==============================  ==============  ==============  ==============
Figure                          tt_027C_1v80    ss_125C_1v71    ff_n40C_1v89
==============================  ==============  ==============  ==============
Static error at trim code 0     -5.20 ps        -15.74 ps       -16.81 ps
Monitor reading                 -5.75 ps        -16.25 ps       -16.25 ps
Trimmed code                    -1              -5              -3
Static error after trim         -3.58 ps        -0.002 ps       -3.68 ps
balance_residual_ps             -2.13           -2.11           -1.04
balance_gain_ua                 83.0            65.2            88.8
Band, lock voltage              40, 0.892 V     45, 0.841 V     32, 0.839 V
Kvco                            377.7 MHz/V     280.2 MHz/V     458.9 MHz/V
vmid                            0.864 V         0.797 V         0.907 V
Floor from ibias                12.1 uV         58.3 uV         12.8 uV
ripple_uv                       237.3           397.4           422.3
spur_dbc                        -60.95          -59.07          -54.25
spe_window_ps                   731.2           915.6           985.5
CPU time                        288 s           274 s           332 s
==============================  ==============  ==============  ==============

Every trim ended with cal_done and no monitor flag. The rows spe_after_trim
and reference_spur hold at every corner, with 3.68 ps and -54.25 dBc at
worst. The row spe_window fails at every corner.

The window grid is given below in ps, with the trim code of each pump code and
its error at trim code 0 and after trim at the lock voltage. The error after
trim at code 9 is the lock point, and at codes 3 and 15 the interpolated zero.

=======  ====  =====  =======  ========  =======  ========  ========
Corner   Code  Trim   Before   After     0.45 V   vmid      vdd-0.45
=======  ====  =====  =======  ========  =======  ========  ========
tt       3     -11    -50.05   -2.25     -731.2   -15.03    +136.25
tt       9     -1     -5.20    -3.58     -379.6   -10.49    +60.00
tt       15    1      +3.67    -0.26     -267.5   -5.39     +51.28
ss       3     -21    -82.26   +1.41     -915.6   -36.46    +171.86
ss       9     -5     -15.74   -0.002    -416.2   -22.23    +83.02
ss       15    -1     -1.59    +1.86     -231.7   -17.39    +67.67
ff       3     -18    -96.72   +0.36     -985.5   +18.84    +169.38
ff       9     -3     -16.81   -3.68     -470.1   +9.86     +77.47
ff       15    -1     -2.51    +2.13     -350.3   +10.52    +64.01
=======  ====  =====  =======  ========  =======  ========  ========

On that pump both ends of the window miss 25 ps at every code and corner, and
vmid misses at code 3 at ss (-36.46 ps, with vmid 44 mV under the lock
voltage). The error runs from several hundred picoseconds negative at 0.45 V
to 50 to 170 ps positive at vdd - 0.45 V.

11. Comparison with the loop model's fit
----------------------------------------

The model bench prints the band, the lock voltage and Kvco that its fit gives
at N = 24 (loop_by_ratio.csv of its run folder). The table below compares
them with this testbench. The model bench ran at commit 83ef67a (``signoff sim
signoff/olomark.toml model --corner CORNER -j 1``, schematic) and the
testbench's corner runs of section 12 at commit d813b06, which differs from
83ef67a only in the testbench's printed figures. The testbench gives its gain
as the slope of its three-point curve at the lock voltage and, for the spur,
as the difference over vmid +- 0.1 V. The model gives the slope of its fitted
curve at the lock voltage.

==============  ==========================  ==========================
Corner          Testbench: band, lock       Model fit: band, lock
                voltage, Kvco at lock       voltage, Kvco at lock
==============  ==========================  ==========================
tt_027C_1v80    40, 0.892 V, 377.7 MHz/V    41, 0.824 V, 316.8 MHz/V
ss_125C_1v71    45, 0.841 V, 280.9 MHz/V    46, 0.708 V, 165.8 MHz/V
ff_n40C_1v89    32, 0.839 V, 459.1 MHz/V    32, 0.845 V, 428.9 MHz/V
==============  ==========================  ==========================

At ff the two now agree on band 32 and lie 6 mV apart, where the testbench
had band 43 at 0.988 V and 755.9 MHz/V on its unsettled floor. The gain
differs by 7 %.

At tt and ss the fit picks the next band up. This testbench takes the band
nearest 1200 MHz at vmid, and the logic counts each candidate over 32
reference cycles and keeps the lower of two bands that count equally. On this
testbench's ring at ss, band 45 runs at 1187.8 MHz and band 46 at 1216.5 MHz
at vmid, both 32 counts, so the logic's rule also gives band 45 here. The fit's
ring therefore runs band 45 at least 0.6 % slower at its own vmid, within one
count of the tie, and the lock voltage moves by a band's span with it. The
two ring fixtures were not compared further, and which band the chip's
search would take at tt and ss is not settled by these runs.

12. Window grid on mismatch samples
-----------------------------------

``make detector-grid`` runs the testbench with ``--grid`` at the three
corners and on mismatch samples 1 to 5 at tt_027C_1v80, two runs at a time,
through benches/detector_grid.toml. It is not part of CI. A sample holds the
filter at vmid, so its lock voltage is vmid. The figures below come from its
run at commit 19bcdc6 (schematic, 38.6 CPU minutes for the eight runs), in ps,
with the trim codes at pump codes 3, 9 and 15 and the lock point at code 9.

======  ============  ========  ===================  ========  ========  ==========
Sample  Trims at      After at  Worst point          Code 9,   Code 9,   Largest at
        3, 9 and 15   code 9                         0.45 V    1.35 V    vmid
======  ============  ========  ===================  ========  ========  ==========
1       -15, -3, 0    +0.08     +104.95, code 3,     -17.65    +39.51    +3.92
                                1.35 V
2       -2, 7, 8      -5.35     +56.94, code 3,      -6.93     +12.43    -4.33
                                1.35 V
3       -1, 3, 3      -6.29     +163.17, code 3,     +52.50    +28.42    -4.86
                                0.45 V
4       -7, 2, 3      -1.59     +99.44, code 3,      -5.84     +36.15    +1.53
                                1.35 V
5       -7, 2, 3      +0.15     +46.14, code 3,      -0.99     +18.33    +3.14
                                1.35 V
======  ============  ========  ===================  ========  ========  ==========

The rows grid_window and grid_window_mismatch of that configuration both
miss, with 68.8 ps at ff and 163.2 ps in sample 3, every value outside
25 ps. Every sample holds at vmid, within 4.9 ps, and misses at code 3.
Under mismatch code 9 misses too, at 1.35 V in samples 1, 3 and 4 and at
0.45 V in sample 3, and code 15 at 1.35 V in samples 1 and 4. The lock point
lies -2.1 to -0.9 ps from the interpolated zero that a CI sample reports
(balance_residual_ps).

13. Mismatch samples
--------------------

The mismatch samples at tt_027C_1v80 (``--samples 5``, samples 1 to 5, commit
83ef67a) give the figures below. The monitor cells of main changed their
device count, so each sample draws other values for the cells that follow
the monitor than in earlier records.

======  ===============  =========  ===========  ========  ======
Sample  Error at code 0  Reading    Final code   After     CPU s
======  ===============  =========  ===========  ========  ======
1       -11.67 ps        -12.00 ps  -3           -0.80 ps  70
2       -3.49 ps         -3.00 ps   -1           +0.86 ps  76
3       -47.16 ps        -46.00 ps  -12          -1.75 ps  89
4       +2.09 ps         +2.75 ps   1            -1.80 ps  80
5       +29.89 ps        +28.00 ps  7            +3.06 ps  86
======  ===============  =========  ===========  ========  ======

The row spe_after_trim_mismatch holds, with 3.06 ps at most. Sample 3 exceeds
the 40 ps of the budget before trim. In the CI run of commit a607201 (``bash .ci/run`` on a clean clone,
schematic), on the pump of commit b9ddb4c, the five samples read the figures
below, each ending with cal_done and no monitor flag.

======  ===============  =========  ===========  ========
Sample  Error at code 0  Reading    Final code   After
======  ===============  =========  ===========  ========
1       -10.53 ps        -13.75 ps  -3           +1.48 ps
2       +21.04 ps        +24.75 ps  7            -4.47 ps
3       +7.03 ps         +10.50 ps  3            -5.19 ps
4       +7.59 ps         +7.25 ps   2            +0.21 ps
5       +9.94 ps         +6.75 ps   2            +2.29 ps
======  ===============  =========  ===========  ========

Every sample now lies within the 40 ps of the budget before trim, and the
row spe_after_trim_mismatch holds with 5.19 ps at most. The monitor read
each error at code 0 within 3.7 ps. Every sample ended with cal_done and no
monitor flag, and the monitor read each error at code 0 within 1.9 ps.

14. CPU time
------------

The CPU times below were measured with ``signoff sim signoff/olomark.toml
detector --corner CORNER -j 1 --samples 0``, one run at a time beside another
member's runs at a load average of two to three, on the schematic. Each is
split as the testbench prints it (ring, packets, pump). The runs before are at
commit b0a8042 and the runs after at commit b268545. The run before at ss ran
beside the tt run of the samples below.

==============  ================  ================  ================
Run             tt_027C_1v80      ss_125C_1v71      ff_n40C_1v89
==============  ================  ================  ================
Before          235 s             229 s             296 s
                (18, 53, 164)     (15, 50, 165)     (21, 55, 220)
After           231 s             222 s             278 s
                (13, 53, 164)     (12, 51, 159)     (16, 54, 208)
==============  ================  ================  ================

At tt the pair was run once more at a load average under one, at commits
b0a8042 and 951ed88, and took 233 s (18, 53, 162) before and 219 s
(13, 53, 152) after.

The pump runs are simulated exactly as before, so the figures and the time
points of every pump run are unchanged. The cut is the two ring runs that the
aimed band search leaves out (4.4 s at tt) and the three idle operating
points at trim code 0 (3.7 s at tt), and the rest of each difference is the
machine's load, which moves a run by about 5 %. A mismatch sample saves one
idle operating point, about 0.8 s. ``--samples 2 -j 2`` at commit c50ccc2
gave the figures of the CI run of commit b649da9 again at tt and in samples 1
and 2, in 222, 75 and 84 CPU s (pump runs 157, 22 and 32 s), against 241, 80
and 89 s in that CI run of eight runs side by side.

The pump runs hold most of the time. A live reference cycle takes about
300 time points and 3 CPU s, and a corner reads 46 to 54 live edges over
its three pump runs, in the enable lead-in of each run and in the cycles that
the settling checks read. The failure note "Detector testbench took more than
its CPU share" holds the split of a run and the trials made to cut it.

15. Limits of the method
------------------------

The ring is stopped in the pump runs, so the filter sees the gate capacitance
of an idle V-to-I device rather than of a running one. That device has about
2 um2 of gate against the 1 pF of C2.

A mismatch sample holds the filter at vmid rather than at its lock voltage,
because it runs no ring. At tt_027C_1v80 the two lie 27 mV apart (0.864 V
against 0.892 V). A sample also has no lock point, so its spe_after_ps is the
interpolated zero, which the lock points at the corners moved by -2.1 to
-1.0 ps.

The window grid reaches each point by a step of vctrl held for 320 ns with
no edges, where the loop would drift there slowly with every cycle live. The
two cycles read after the step must agree, but a pump memory longer than the
hold and those cycles would not show.

The pump runs at reltol 1e-4 with bypass, where the charge of a single cycle
scatters by up to about 0.07 fC about its mean and the edge times at the nets
by up to 1 ps from one run to another. Every static error near zero therefore
carries about 1 ps of numerical scatter at pump code 9, and a trim code at the
edge of a step can differ by one between runs. At pump code 3, whose gain is
a third of code 9's, the same charge is about 3 ps. Its second balance point
is aimed from code 9's curve, so a change of code 9's first cycles moves it.
In two such trials at tt_027C_1v80 (failure note "Detector testbench took
more than its CPU share") code 3's error at trim code 0 moved by 1.0 and
2.5 ps and its point at 0.45 V by 3.5 and 3.9 ps.

The monitor's readings come from its measured packets, iterated through the
reading logic. No whole 4096-cycle reading runs on transistors here.

The spur uses the ring's gain on the schematic. The extracted ring is not drawn
yet, so the row's gain from an extracted oscillator is still open.
