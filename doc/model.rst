.. ===========================================================================
.. model.rst      Behavioural loop model and its fit
.. ===========================================================================

Behavioural loop model
======================

1. Design
---------

The behavioural model is an ngspice loop whose blocks are fitted, at the
corner being run, to transistor simulations of the cells. It gives the loop
gain readings of every divide ratio, the lock time from reset through the
logic, and it stands in for the ring and the divider in the settling run of
the loop bench. Nothing is carried from one run to the next: each bench that
uses the model measures the cells again through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``.

The blocks of the model are listed below with the measurement each is fitted
to.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Block
     - Model
     - Fitted to
   * - ring
     - Phase integrator in Verilog-A (``model/ring.va``). Its frequency is a
       quadratic through three knots of the band's tuning curve, at the hold
       taps, continued straight beyond them. Tables in the netlist give the
       knots of each band code. The output is a full-swing sine.
     - The band search of every N at vmid, and the picked bands at both taps.
   * - divider
     - Five-bit XSPICE counter, N from n0 to n4 (``model/loop.spice``). The
       output rises one delay after the ring edge that wraps the count and is
       high for four ring periods, one clk2 period at the model's N = 12
       and 24.
     - The divider chain at N = 24 clocked at 1.2 GHz by a copy of the ring's
       tap.
   * - detector
     - Two XSPICE flops with a delayed reset, held clear while en is low, with
       a rise and a fall delay on each output, and the two lock windows.
     - The detector at coincident edges: the delays to the pump switches, their
       on-times and the trip times of the window ramps.
   * - pump
     - Verilog-A (``model/pump.va``): the current of each code bit at the
       centre, a quadratic shape over vctrl for each direction, a trim
       current in proportion to the code, and the share of the current that
       reaches the filter against the excess time of the pulse (section 3).
     - DC sweeps of each code bit and of the nominal code over the control
       window, the trim at +63 and -64, and 18 cycles of the detector and
       pump into the free filter from -1.5 to +1.5 ns.
   * - filter
     - Verilog-A (``model/filter.va``): R, C1 and C2, held to vmid or to the
       taps above and below it, each through its own fitted resistance.
     - The admittance at vctrl from 1 kHz to 30 MHz with the pump attached, and
       the balance point and resistance of each hold tap.
   * - monitor
     - First-order modulator in SystemVerilog (``model/tmon_model.sv``) in the
       logic's d_cosim library, with the charge, discharge, decision level and
       swap kick of each swap state (section 5).
     - Seven cycles of the monitor cells driven at known intervals, in the
       trim run. The model bench takes an ideal monitor (section 4).
   * - logic
     - ``rtl/`` through Verilator and d_cosim (``model/olomark_cosim.sv``).
     - Not fitted.

The timing paths of the model are digital from the ring's bridge to the
detector, because an XSPICE bridge sees an analog crossing only at the next
time point. The ring bounds the time step so that a point falls 0.2 ps after
each of its edges, and the detector posts an event 20 ps ahead of each pump
edge so that the first step after it is short. At a maximum step of 2 ns a
model run takes about 4.5 time points a ring cycle, and its phase-error track
differs by at most 2.3 ps from the same run at 10 ps (N = 24 from a 1 ns
start, model fitted at tt_027C_1v80).

2. Fit
------

``model/fit.py`` measures the loop's cells in five fixtures, and
``model/monitor.py`` the monitor in a sixth, which only the trim run of
section 6 uses. Each loads the kit once and sweeps inside the run. The pump
and filter and the ring are driven through an ngspice session in pipe mode,
and the pump charge, detector, divider and monitor are single transients.
The fixtures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Fixture
     - Cells and loads
     - Measured
   * - pump and filter
     - bias, cp at each code, lpf with its hold inputs, vctrl forced
     - hold taps and their resistance, pump currents over 0.45 V to vdd - 0.45 V,
       trim unit, R, C1, C2
   * - pump charge
     - bias, pfd with the loop's inputs (below), cp at the nominal code, lpf
       free
     - charge into C1 and C2 in each reference cycle against the phase error
   * - detector
     - pfd with the loop's inputs, the pump's steering switches as load
     - delays to the switches, on-times, window ramps
   * - divider
     - divider at N = 24 clocked by the divider bench's copy of the ring's
       tap, 35 fF on its output
     - delay from the ring edge to the feedback edge, pulse width
   * - ring
     - bias, vco, buffer into 250 fF, the 8 fF tap wire and the first
       divider cell dividing by 2
     - frequency at each (band, vctrl) point the search needs
   * - monitor
     - bias, tmon_edge, tmon_pump and tmon_comp behind the reference buffer, as
       in the timemon bench
     - integrator steps of seven cycles (section 5)

The pump charge and detector fixtures drive the detector as the loop does.
ref and fb each pass through two copies of the kit's inv_2 and carry a copy
of the monitor's input devices from ``tmon_edge`` (the zero-mux legs with
zero low, the reference buffer, the feedback dummy and the gates that these
drive) and the 5 fF top-level wire. ref is high for 10 ns, and fb for one
clk2 period at N = 24 (4 ring periods, 3.33 ns). At tt_027C_1v80 both rise
in 287 ps at the detector against 283 and 285 ps in the loop. The divider
fixture checks that its output is high for 4 + (N mod 4) ring periods, and
the fit stops otherwise.

The pump charge and detector fixtures hold the detector's en low from time
zero, which clears every flop of the detector, and raise it while the
reference is low, at least 1 ns ahead of the first edge. Each of them fails
unless all eight flop outputs read under 20 % of vdd 50 ps ahead of the first
rising input edge (failure note on the window edge flops set by the operating
point).

The ring is held off balance in the operating point, which is solved by
source stepping, and one transient steps through many points, each held for
two settling periods and one measured pair of periods (the first divider
cell's load repeats every second period). Each transient holds one control
voltage and one current range, because the ring takes about 5 ns to settle
after a step of either, and its first point starts settled from the
operating point (failure note "Ring fixture read points while the ring
settled"). The search is the rule of
``olomark_band``: a trial bit is kept while the count of 32 reference cycles,
taken at its mean over phase, is not above 32, and the chosen band and the
next one up are counted again and the closer is kept (the lower on a tie).
The current code is the one ``olomark_band`` sets from its gain count with
the register reset values (nominal code 9, gain reference 15). The count is
taken as the logic takes it, with the filter still settling: both filter nodes
follow the fitted R, C1, C2 and tap resistance from vmid to the lower tap and
then to the upper tap, and the ring's frequency is averaged over each window
of 192 cycles that starts 25 cycles after a step. A lock point more than 20 mV
beyond a tap is measured 40 mV to each side, and the loop gain then takes its
slope from those two points.

3. Loop gain
------------

The open-loop gain of ratio N is

    L(s) = Icp Kvco Z(s) / (N s),   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

with Icp the mean of the up and down DC currents at the lock voltage times
the pump's near share s_near (below), and Kvco in Hz/V. The readings are
taken at the band the search picks and the code the logic sets, and are
defined below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - bw_min_mhz
     - least crossover of abs(L) over N = 12 to 24
   * - bw_max_mhz
     - greatest closed-loop -3 dB frequency of L D / (1 + L D), where
       D = exp(-s Tref / 2) is the reference-sampling lag
   * - pm_min_deg
     - least 180 deg + arg L(f_c) - 360 deg x f_c x Tref / 2
   * - lock_us
     - worst of N = 12 and N = 24 (section 4)
   * - jitter_ps
     - ``budget`` of ``model/noise.py`` at N = 24, an estimate from simulated
       sensitivities and device noise

The pump in its filter delivers less charge per unit of phase error than its
DC current, and the shortfall depends on the error. The charge fixture runs
the detector and the pump at the nominal code into the free filter for 18
reference cycles. Each sign starts from a cycle at zero error and runs up
through 25, 50, 100, 200, 400, 700, 1000 and 1500 ps, so that every measured
cycle follows one of its own sign and a similar size, as in settling. The
charge of a cycle is taken from C1 and C2 and the filter voltages half a
period before and after its reference edge. The 16 cycles away from zero are
fitted by

    Q(e) = q0 + I (s_far e + (s_near - s_far) t tanh(e / t))

with I the mean DC current at the nominal code and the mid tap, and the knee t
searched between the smallest and largest error. ``model/pump.va`` follows the
same curve. A state node holds the excess time of the pulse, which grows while
one switch alone conducts, holds while both do, and clears between pulses.
While one switch alone conducts, the pump delivers the share s_far + (s_near -
s_far) / cosh^2(e / t) of the mean current, and the excess of a pulse at error
e delivers Q(e) - q0. The overlap of both switches keeps the DC currents and
their mismatch.

The fits at the three corners are listed below (model bench runs of section
8, schematic). The rms residual is of the 16 cycles against the curve.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - s_near, small-signal share
     - 0.879
     - 0.897
     - 0.931
   * - s_far, share at large errors
     - 0.736
     - 0.748
     - 0.817
   * - knee t (ps)
     - 1499
     - 1110
     - 53.9
   * - rms residual (fC)
     - 1.22
     - 1.95
     - 2.01

The charges scatter by 1.2 to 2.0 fC rms about the curve at the simulator's
default tolerances, and the shares move by about 8 % with any change to the
fixture's time points (failure note "Charge fixture scatter moves the
model's figures"). The paragraphs below were measured on the fixture before
it took the loop's inputs. The same 18 cycles at tt_027C_1v80 and code 7 gave s_near
0.827 and s_far 0.762 at a maximum step of 1 ns, 0.806 and 0.769 at 200 ps,
and 0.825 and 0.764 at chgtol 1e-16 and trtol 1, where the scatter fell to
0.84 fC. The fit keeps the 1 ns step. A fit to four or five of the errors
alone moved s_near by up to 0.13, so every error is kept. In the run at code
7 and chgtol 1e-16, the symmetric slope was 0.66 of the DC current between
+-25 ps, 0.81 to 0.83 between +-50 and +-200 ps and 0.77 beyond +-700 ps, and
the zero cycle after the positive run carried 1.6 fC more than the first.

At code 9 a reference run of the 18 cycles at tt_027C_1v80 with chgtol 1e-16,
trtol 1 and a 200 ps step gave s_near 0.827 and s_far 0.765 with a scatter of
0.81 fC, against 0.829 and 0.777 in the bench, and took 6.5 times the CPU
time of the fixture.

4. Lock time
------------

The lock run starts from reset with the fitted blocks, the logic and the
behavioural monitor. The reset is released at 100 ns and N is written at
200 ns, which restarts the sequence for both ratios alike. lock_us counts
from the release of the reset to the later of the lock flag and the end of
the last reference cycle with an error of 100 ps or more. The run lasts
32 us, and a ratio whose flag has not risen, or has risen less than 20 cycles
before the end, prints 999. The trim starts at the lock flag, and its first
monitor measurement takes 328 us, so the trim does not act within the run.

The model bench therefore runs the lock runs with an ideal monitor (unit
reading gain, the nominal 5 ns charge delay, no swap kick) in place of the
fitted one. At all three corners the event listings and the ``lock.txt`` of
both lock runs came out byte for byte those of the runs with the fitted
monitor.

5. Monitor
----------

The behavioural monitor is a first-order modulator on the interval t from the
rising reference edge that opens a 40 ns cycle to the feedback edge. Its state
v stands for the integrator voltage. In swap state s each cycle adds the
charge

    q_s = a_s + b_s t + c_s (v - vmid)

and the latch gives a 1 when v lies above the decision level of that state
(below it when swapped), which then adds the discharge D_s. In the zero
reading t is 0. The rising edge of swap adds the kick, which moves the state
into the swapped modulator's range as the cells' kick does. Preset holds the
state at its preset level. A feedback edge more than 5 ns before the opening
edge, or none before the latch, charges as t = 5 ns, which only a loop far
from lock gives.

The model's timing follows the cells as retimed. Its events are listed below
in ns from the rising reference edge that opens a cycle.

.. list-table::
   :header-rows: 1
   :widths: 24 24 52

   * - Event
     - Time (ns)
     - Rule
   * - latch
     - 10
     - falling reference edge, the charge of the cycle is complete
   * - stream_bit
     - from 10.7
     - held until the next latch
   * - strobe
     - 10.5 to 30.5
     - from the latch's falling edge to the next falling edge
   * - swap
     - 30 to 40
     - the level held just before the opening edge is taken for the cycle
   * - preset
     - falling edge
     - released on the falling reference edge after preset falls, and the
       next rising edge opens the first cycle

The module reads the times of the reference and feedback edges from the
simulation time, which d_cosim sets to the SPICE time of each input event
when the library is built with ``--timing``. It reads its parameters from
``monitor.txt`` in the run folder at the start of the run, and a missing or
garbled file stops the run. The logic wrapper prints each monitor reading with
its flags, each trim code and the calibration flags, because the bus read data
is not brought out. The unit tests run the module in its own Verilator
testbench (``model/tmon_model_tb.sv``) and match its bits one for one with the
iteration of ``model/monitor.py`` at -400, -137, +263 and +400 ps and in the
zero reading, over 64 cycles with the swap at cycle 32.

The fit drives the monitor cells through ``packet_deck`` of the timemon bench
with the cycles below, each given as its swap state, interval and offset of
the comparator's reference.

.. list-table::
   :header-rows: 1
   :widths: 10 14 18 18 40

   * - Cycle
     - Swap
     - Interval (ps)
     - Offset (mV)
     - Use
   * - 0
     - 0
     - -400
     - 0
     - charge, fires from the preset level
   * - 1
     - 0
     - 0
     - +40
     - charge, held
   * - 2
     - 0
     - +400
     - 0
     - charge
   * - 3
     - 1
     - 0
     - -40
     - swap kick
   * - 4
     - 1
     - -400
     - +60
     - charge, made to fire
   * - 5
     - 1
     - 0
     - -60
     - charge, held
   * - 6
     - 1
     - +400
     - 0
     - charge

A cycle that fires is followed by one that holds, so that the cycles at
-400 and +400 ps start from states within about 10 mV of each other and the
gain does not lean on c_s. Each swap state's a_s, b_s and c_s solve its three
charge cycles. D_s is the mean step of its cycles that fired. The decision
level is the point nearest vmid of the range that every cycle's bit allows.
The kick is what the first swapped cycle moved beyond its charge.

The reading's gain (b_s x 10 ns / -D_s, averaged over both states) and the
charge delay (a_s / b_s, averaged) are held against the fit of the timemon
bench, which fits 26 cycles with five charge terms. The comparison is listed
below (model fit against the timemon bench's packet fit, schematic, each the
mean of both swap states).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - reading gain, model fit
     - 0.9977
     - 0.9987
     - 0.9981
   * - reading gain, timemon fit
     - 0.9987
     - 0.9997
     - 0.9998
   * - charge delay (ps), model fit
     - 4844.8
     - 4871.9
     - 4417.5
   * - charge delay (ps), timemon fit
     - 4845.6
     - 4875.9
     - 4413.3
   * - swap kick (mV), model fit
     - 93.9
     - 86.4
     - 107.6
   * - swap kick (mV), timemon fit
     - 93.8
     - 86.2
     - 107.5

The gain is within 0.18 % and the delay within 0.1 % at every corner, and the
gain of each swap state on its own within 0.4 %. Both fits were made in one
scratch run a corner, the timemon fit by ``measure_packets`` without the fine
threshold search. The seven cycles took 56 to 61 CPU seconds in the model
bench runs made before the bench left the fit out (section 4) and 41 to 48 s
in the scratch runs, against 120 to 166 s for the timemon fit. A tolerance of
1e-4 in place of the timemon bench's 3e-5 saved a quarter of that time but
moved the gain of one state by 0.7 %, so the packet run keeps the timemon
bench's options.

6. Trim from lock
-----------------

``make model-trim CORNER=...`` runs the logic's trim closed around the model
at N = 12 (``benches/loop_model.py --trim`` under ``model/trim.toml``). It fits
the blocks for that ratio and the monitor, and runs the lock run for 720 us,
so that both of the trim's monitor measurements and its moves fall inside it.
Each reading is compared with the mean phase error over the 4096 cycles that
it counts, and the final error is the mean over the last 20 us. The run at
tt_027C_1v80 is listed below (model fitted to the schematic, reset gain
reference of 15).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Monitor reading (ps)
     - Phase error over the reading (ps)
   * - lock flag at 17.67 us, trim code 0
     -
     -
   * - first measurement, flags 0
     - -14.25
     - -14.14
   * - first move, trim code -4
     -
     -
   * - second measurement, flags 0
     - +1.25
     - +1.17
   * - second move, trim code stays -4, cal_done
     -
     - +1.17 over the last 20 us

The run was made with the nominal pump code of 7 and the pump's DC
current, before the pump took its charge curve, and has not been repeated
since. The logic's search set band 13 and current code 4 in it. The first
reading lies within 0.11 ps of the phase error that it counted and the second
within 0.08 ps. The first move of round(reading / 4 ps) codes took the static
phase error from -14.14 ps to +1.17 ps, 3.83 ps a code, and the second
reading of +1.25 ps rounds to no further move. The run took 388 CPU seconds,
96 for the fit and 291 for the 720 us run.

7. Use in the loop bench
------------------------

``loopmodel.fitted_netlist(measured)`` writes the fitted blocks as
subcircuits with the ports of the cells they stand for, so that they can
replace the cells in the transistor top level.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Subcircuit
     - Ports
     - Stands for
   * - vco_fitted
     - vctrl band0 .. band5 en ibias out avdd avss
     - vco (ibias sees 60 kOhm)
   * - divider_fitted
     - in n0 .. n4 out dvdd dvss (parameter edge, 50 ps)
     - divider
   * - pfd_fitted
     - ref fb en up upb dn dnb fine_ok coarse_ok dvdd dvss
     - pfd
   * - cp_fitted
     - the ports of cp
     - cp (ibias sees 60 kOhm)
   * - lpf_fitted
     - vctrl vmid hold hold_up hold_down avdd avss
     - lpf

The compiled models are loaded by the ``osdi`` entry of the configuration's
``[spice]`` table, which ``make build`` fills. ``loopmodel.run_loop(env,
measured, start)`` runs the whole model from a stated start and returns the
phase error t_fb - t_ref of every reference cycle from the first edge after
the detector is enabled. Its start is described below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Meaning
   * - ratio, band, icp, trim
     - N, band code, current code and signed trim code, held for the run
   * - vctrl, zero
     - voltages of vctrl and of the C1 node at time zero
   * - late
     - time by which the first feedback edge follows the first reference edge
   * - cycles
     - reference cycles after the first
   * - steps
     - optional (cycle, seconds): the reference moves by seconds from that
       cycle on

The detector is held clear until the falling reference edge half a period
before the first rising one. The first feedback edge is found by a short run
of the same start with the detector held, and the reference is placed against
it.
``loopmodel.start_state(measured, ratio, late, cycles, drift=0, offset_v=0)``
fills a start at the band and code of the fit for that ratio, with vctrl at
its lock voltage plus offset_v, or at the voltage whose free-running feedback
period exceeds the reference period by drift. ``fit.fit_all(env,
ratios=(24,))`` fits the blocks for one ratio alone. At tt_027C_1v80 that took
30 CPU seconds before the charge fixture, which adds about 105 s (section 8).

8. Results
----------

The figures below are the model bench's at each corner at the nominal pump
code of 9, from the model fitted to the schematic cells with the pump's
charge curve (section 3) and the reset gain reference of 15. Each corner was
run once with ``signoff sim -j 1 --samples 0 signoff/olomark.toml model`` on
the sources of commit b5a138c, one run at a time while other simulations
shared the machine. The ratio that sets each figure is given in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (limit)
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - bw_min_mhz (at least 1.2)
     - 1.670 (12)
     - 1.705 (13)
     - 1.722 (14)
   * - bw_max_mhz (at most 4)
     - 3.391 (13)
     - 3.348 (14)
     - 3.439 (24)
   * - pm_min_deg (at least 45)
     - 59.29 (13)
     - 59.41 (14)
     - 57.46 (14)
   * - lock_us (at most 30)
     - 18.19 (12)
     - 18.51 (24)
     - 18.35 (12)
   * - jitter_ps (at most 12), estimate
     - 9.055
     - 8.553
     - 10.49

Every row is met at every corner, and the jitter's stretch goal of 10 ps is
missed at ff_n40C_1v89. In the lock runs the logic set band 12 and code 5 at
N = 12 and band 40 and code 6 at N = 24 at tt_027C_1v80, bands 16 and 45
with codes 6 and 8 at ss_125C_1v71, and bands 6 and 32 with codes 3 and 5 at
ff_n40C_1v89.

The same bench on the sources of commit 6117b34, whose fixtures did not
drive the blocks as the loop does and whose ring fixture read points while
the ring settled, is compared below on the same cells (same command, one run
a corner). The changes are recorded in the failure notes "Model fit
fixtures driven unlike the loop" and "Ring fixture read points while the
ring settled". Most of the move in bw_max_mhz and in the codes comes from
the ring fixture, and the move in the pump's shares lies within the charge
fixture's scatter.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure, 6117b34 and b5a138c
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - bw_min_mhz
     - 1.751 (22), 1.670 (12)
     - 1.788 (21), 1.705 (13)
     - 1.503 (15), 1.722 (14)
   * - bw_max_mhz
     - 3.595 (12), 3.391 (13)
     - 3.892 (23), 3.348 (14)
     - 2.853 (24), 3.439 (24)
   * - pm_min_deg
     - 59.05 (12), 59.29 (13)
     - 58.11 (23), 59.41 (14)
     - 56.53 (15), 57.46 (14)
   * - lock_us
     - 18.09, 18.19
     - 18.75, 18.51
     - 18.41, 18.35
   * - jitter_ps, estimate
     - 8.736, 9.055
     - 7.765, 8.553
     - 11.64, 10.49
   * - pump_share_near
     - 0.9091, 0.8792
     - 0.9155, 0.8968
     - 0.8177, 0.9314
   * - pump_share_far
     - 0.7837, 0.7364
     - 0.8264, 0.7479
     - 0.8322, 0.8167
   * - pump_knee_ps
     - 777.3, 1499
     - 79.13, 1110
     - 1500, 53.9
   * - pump_charge_rms_fc
     - 2.07, 1.22
     - 1.34, 1.95
     - 2.43, 2.01
   * - lock bands, N = 12 and 24
     - 13 and 41, 12 and 40
     - 17 and 46, 16 and 45
     - 5 and 32, 6 and 32
   * - lock codes, N = 12 and 24
     - 5 and 8, 5 and 6
     - 7 and 15, 6 and 8
     - 3 and 5, 3 and 5

The same bench at the nominal code of 7 is compared below with the earlier
pump models (model fitted to the schematic cells). The charge curve runs
were made on the sources of this section with code 7, the tt run at a
maximum step of 200 ps in the charge fixture. The single pair was one cycle
at +250 ps and one at -250 ps (commit ac6ab4d).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Pump model, figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - charge curve, code 7, s_near
     - 0.806
     - 0.742
     - 0.821
   * - charge curve, code 7, bw_min_mhz
     - 1.230
     - 1.183, missed
     - 1.295
   * - charge curve, code 7, jitter_ps
     - 10.09
     - 9.64
     - 13.05, missed
   * - single pair, code 7, bw_min_mhz
     - 1.104, missed
     - 1.286
     - 1.173, missed
   * - single pair, code 7, jitter_ps
     - 10.88
     - 9.12
     - 14.12, missed
   * - DC current, code 7, bw_min_mhz
     - 1.491
     - 1.558
     - 1.521
   * - DC current, code 7, jitter_ps
     - 8.83
     - 8.11
     - 11.48

The CPU time of each part of the bench is listed below, in seconds, as the
runs of commits 6117b34 and b5a138c printed it. The whole run is the user and
system time of the ``signoff sim`` command. The CI run of the older cells
took 393, 371 and 551 s.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Part, 6117b34 and b5a138c
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - pump and filter fixture
     - 18, 12
     - 18, 9
     - 21, 12
   * - pump charge fixture
     - 27, 27
     - 28, 23
     - 79, 63
   * - detector and divider fixtures
     - 7, 6
     - 8, 6
     - 10, 7
   * - ring fixture
     - 39, 27
     - 34, 27
     - 44, 29
   * - lock runs
     - 14, 12
     - 13, 13
     - 13, 13
   * - jitter estimate
     - 39, 34
     - 44, 35
     - 44, 40
   * - whole run
     - 146.6, 121.5
     - 148.9, 116.5
     - 214.5, 167.5

The pump and filter fixture takes ``.option noopiter klu``, which leaves
every current within 3.4e-6 of the plain solver's. The ring fixture reads
one pair of periods a point in place of three periods, the divider path of
the jitter estimate takes a sine without breakpoints, and these outweigh the
copied monitor inputs and tap devices.

The time of a part moves by 30 to 50 % with the load of the machine (the
unchanged charge fixture took 63 s and 113 s in two earlier runs at
tt_027C_1v80), so a change is judged by the simulator's counts and by runs
side by side. The runs of commit 15d8890 with the ideal monitor took 465, 353
and 527 s, and in the CI run of commit db590ec the bench took 415, 394 and
566 s of wall time. Exported copies of commits df261b1 and 0e97f7e, started
together at tt_027C_1v80, took 328 and 317 s, the ring fixture 84 and 81 s and
the jitter estimate 82 and 71 s. The ring decks now solve their operating
points by source stepping, which took the ring fixture's 17 from 17340 to 7217
iterations, and each path edge of the jitter estimate reads its holding
current from its own ``.noise`` analysis.

Before it took the loop's inputs, the charge fixture's transient took 2440
time points and 12567 Newton iterations at tt_027C_1v80 and 3011 points and
30655 iterations at ff_n40C_1v89. At ff_n40C_1v89 the extra iterations fall in the pulses and
after both falling clock edges, where the detector's lock-window circuit
switches. Every change tried on the fixture moved the fitted shares or the
figures too far to be kept, or added time. The trials are recorded in the
failure notes. A maximum step of 1 ns in place of 200 ps took the fixture
from 133 to 106 s at tt_027C_1v80 (two runs side by side at code 7), and the
excess-time state of the model's pump clears in 50 ps, which costs 11 % more
time points in a model run where a 1 ns clear cost 22 % (300 cycles of the
synthetic loop of the unit tests, 36658, 40877 and 44739 time points). The
bench is over the 250 s a corner aimed at, and its run time is listed in
``signoff/pending``.

With C2 drawn with the 55 um plate of a C1 segment (the model fault), the
model bench at tt_027C_1v80 read a least phase margin of 32.48 deg at N = 12
against 59.44 deg, a widest closed loop of 2.883 MHz, a least crossover of
1.442 MHz, a lock time of 18.17 us and a jitter estimate of 12.44 ps. It was
run whole on an exported copy of commit 0e97f7e with the fault's patch
applied (``signoff sim -j 1 --samples 0 signoff/olomark.toml model``), and
took 371 CPU s. With the larger C2 the fitted near share was 0.997 and the
far share 0.869, so the pump's charge shortfall depends on the filter it
drives. Before the charge curve, at the nominal code of 7, the same fault
read 35.14 deg against 59.92 deg. On an exported copy of commit b5a138c with
the patch applied, the same command read 33.38 deg at N = 12 against
59.29 deg, and took 119.5 CPU s.

9. Limits of the model
----------------------

The ring's frequency does not follow ibias, and a band that the search never
counts has its vmid frequency interpolated in log frequency and the curve
shape of the nearest band that it does count. The filter's shunt conductance
(about 70 nS with the pump off) is measured but left out of the model. The
logic's bus read data is not brought out of the d_cosim wrapper, because the
shim handles vectors under 32 bits.

The pump's charge curve is measured at the nominal code and applied to every
code in proportion to its DC current. It is symmetric in the error and leaves
out the dependence on the previous cycle, which the fixture's order keeps
small but does not remove. The charges scatter by 1.2 to 2.4 fC rms about the
curve, so the knee is loosely held (1499, 1110 and 53.9 ps at the three
corners in section 8, and 777, 79 and 1500 ps before the fixtures took the
loop's inputs), while s_near moved by 0.021 and s_far by 0.007 between the
two step controls of section 3. The shares are held more
loosely still by the integration. Gear integration in place of trapezoidal
gave s_near 0.853 and 0.800 in place of 0.829 and 0.757 at tt_027C_1v80 and
ff_n40C_1v89, with a scatter of 0.92 and 1.41 fC, and a shunt of 1e12 Ohm on
every node, which cannot move a cycle's charge by a femtocoulomb, gave 0.774
and 0.753 (fixture decks of the model bench runs of section 8, schematic).
A change to the detector cell that leaves every cycle's charge within
0.01 fC at a 200 ps step moved the bench's near share at tt_027C_1v80 from
0.829 to 0.896, and bw_max_mhz from 3.360 to 3.678 MHz, so the bandwidth
readings carry about 8 % of scatter from the fixture (failure note on the
charge fixture's scatter).

The detector fixture reads the lock windows 1 ns after en rises, while the
window servo is still at its preset, so the model's windows follow the bare
beta-multiplier current. Its fine window was 90.4 ps at tt_027C_1v80 against
81.25 to 83.75 ps in the pfd bench, 163.3 ps at ss_n40C_1v71 and 51.1 ps at
ff_125C_1v71, and its coarse window 450, 802 and 260 ps (model bench runs at
commit 4555be2, schematic). The model's lock flag and coarse lock therefore
rise at other errors than the chip's, most of all at the crossings. Settling
the servo in the fixture would take about 300 ns of the detector (the pfd
bench's settling run), and it has not been done. Driving ref and fb as the
loop does moved the windows by at most 0.3 ps at the three sign-off corners
(failure note "Model fit fixtures driven unlike the loop").

The ring fixture's time step is set from the fixture's guess of each run's
fastest point. The first point of the search is read before any band is
measured, so at ff_n40C_1v89 it had 33 steps a period in place of 44 and
read band 32 at vmid about 0.13 % lower than the other points. N = 24 then
takes 448 MHz/V against 462 MHz/V in a run at 200 steps a period, and
bw_max_mhz reads 3.4 % low there (failure note "Ring fixture read points
while the ring settled").

The divider model holds its output high for four ring periods, which is one
clk2 period at N = 12 and 24, the ratios that the model runs. At other N the
divider's pulse is 4 + (N mod 4) ring periods, and ``model/loop.spice`` and
``model/feedback.va`` would need the same rule before a model run at such N.

The behavioural monitor reads the interval itself in its zero reading, so it
leaves out the monitor's own offset (0.48 ps at tt_027C_1v80 in the timemon
bench, schematic), which seven cycles can't resolve. Its discharge does not
follow the state, the zero reading's discharge is taken equal to the normal
one (241 ppm apart at tt_027C_1v80 in the timemon bench, about 1.2 ps of
reading), and a charge packet does not depend on the previous bit.
