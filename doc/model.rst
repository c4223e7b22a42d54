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
       high for four ring periods.
     - The divider chain at N = 24 driven at 1.2 GHz.
   * - detector
     - Two XSPICE flops with a delayed reset, held clear while en is low, with
       a rise and a fall delay on each output, and the two lock windows.
     - The detector at coincident edges: the delays to the pump switches, their
       on-times and the trip times of the window ramps.
   * - pump
     - Verilog-A (``model/pump.va``): the current of each code bit at the
       centre, a quadratic shape over vctrl for each direction, and a trim
       current in proportion to the code.
     - DC sweeps of each code bit and of code 7 over the control window, and
       the trim at +63 and -64.
   * - filter
     - Verilog-A (``model/filter.va``): R, C1 and C2, held to vmid or to the
       taps above and below it, each through its own fitted resistance.
     - The admittance at vctrl from 1 kHz to 30 MHz with the pump attached, and
       the balance point and resistance of each hold tap.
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

``model/fit.py`` measures the cells in four fixtures. Each loads the kit once
and sweeps inside the run: the pump and filter and the ring are driven through
an ngspice session in pipe mode, the detector and divider are single
transients. The fixtures are listed below.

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
   * - detector
     - pfd behind two inverters of the reference buffer, the pump's steering
       switches as load
     - delays to the switches, on-times, window ramps
   * - divider
     - divider at N = 24 behind two inverters, 15 fF on its output
     - delay from the ring edge to the feedback edge
   * - ring
     - bias, vco, buffer into 250 fF and a 2/3 cell as load
     - frequency at each (band, vctrl) point the search needs

The ring is held off balance in the operating point, and one transient steps
through many points, each held for two settling periods and three measured
periods (the 2/3 load repeats every third period). The search is the rule of
``olomark_band``: a trial bit is kept while the count of 32 reference cycles,
taken at its mean over phase, is not above 32, and the chosen band and the
next one up are counted again and the closer is kept (the lower on a tie).
The current code is the one ``olomark_band`` sets from its gain count with
the register reset values (nominal code 7, gain reference 22). The count is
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

with Icp the mean of the up and down currents at the lock voltage and Kvco in
Hz/V. The readings are taken at the band the search picks and the code the
logic sets.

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

4. Lock time
------------

The lock run starts from reset with the fitted blocks and the logic. The
reset is released at 100 ns and N is written at 200 ns, which restarts the
sequence for both ratios alike. The monitor is not in this run (its bit and
strobe are held low), because trimming follows the lock flag. lock_us counts
from the release of the reset to the later of the lock flag and the end of
the last reference cycle with an error of 100 ps or more. The run lasts
32 us, and a ratio whose flag has not risen, or has risen less than 20 cycles
before the end, prints 999.

5. Use in the loop bench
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
30 CPU seconds, and the model bench's fit of all thirteen ratios 104.

6. Results
----------

The figures below come from the model fitted to the schematic cells of each
corner. At tt_027C_1v80 they are the model bench's. At ss_125C_1v71 and
ff_n40C_1v89 the bench stops in its jitter estimate (``budget`` ends with
"simulation interrupted"), so the figures there come from a run of the
bench's fit, loop gain and lock runs without the jitter estimate. The ratio
that sets each figure is given in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (limit)
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - bw_min_mhz (at least 1.2)
     - 2.27 (15)
     - 2.28 (24)
     - 2.23 (23)
   * - bw_max_mhz (at most 4)
     - 4.96 (23)
     - 5.00 (23)
     - 4.87 (18)
   * - pm_min_deg (at least 45)
     - 56.9 (23)
     - 55.2 (23)
     - 57.2 (18)
   * - lock_us (at most 30)
     - 18.4 (24)
     - 18.1 (12)
     - 18.2 (12)
   * - jitter_ps (at most 12), estimate
     - 51.8
     - no figure
     - no figure
   * - CPU time of the run, s
     - 222
     - 133, without jitter
     - 139, without jitter

The widest closed loop misses its limit at every corner. The codes that
the logic sets from its gain count with the reset gain reference of 22 give
crossovers of 2.2 to 2.7 MHz. With a gain reference of 16 in the same fits the
crossovers are 1.60 to 2.10 MHz, the widest closed loop is 3.32 to 3.53 MHz
and the least margin 57.4 deg. At ff_n40C_1v89 the logic then sets codes 3
and 4, whose step of one third moves the crossover as much. At tt_027C_1v80
the band and code that the logic sets in the lock runs (band 14, code 6 at
N = 12, band 42, code 8 at N = 24) are those of the fit's search.

The jitter estimate at tt_027C_1v80 is almost all from the ring
(jitter_ring_ps 51.76 of 51.77). A separate call of ``budget`` on the same fit
splits it as 51.4 ps from the ring's bias, 5.3 ps flicker and 4.0 ps thermal. The model's phase margin falls from
56.9 deg to 30.5 deg at tt_027C_1v80 with C2 drawn with the 55 um plate of a
C1 segment (the model fault, run by hand on a patched copy).

7. Limits of the model
----------------------

The ring's frequency does not follow ibias, and a band that the search never
counts has its vmid frequency interpolated in log frequency and the curve
shape of the nearest band that it does count. The filter's shunt conductance
(about 70 nS with the pump off) is measured but left out of the model. The
logic's bus read data is not brought out of the d_cosim wrapper, because the
shim handles vectors under 32 bits. The monitor is not modelled, so the model
can't close the trim.
