.. ===========================================================================
.. logic.rst      Loop control logic
.. ===========================================================================

Loop control logic
==================

1. Design
---------

The control logic starts the loop, chooses its band and pump current, closes
it, detects lock and trims the pump's offset from the time monitor's reading.
It is synthesisable SystemVerilog in ``rtl/`` with olomark_logic as its top.
The top joins the modules below with the monitor's reading logic
(olomark_tmon, described in the monitor reading document).

=============  ===============================================================
Module         Function
=============  ===============================================================
olomark_seq    Sequencer for the bias wait, band search, loop close, lock,
               trim and tracking, with a timeout on every wait and a restart
               on a write of N
olomark_band   Feedback edge counters, binary band search with a confirming
               count, gain count and the scaled pump code
olomark_lock   Coarse lock, lock flag and loss of lock
olomark_trim   Monitor-driven offset trim and the trim sweep
olomark_regs   Registers on the synchronous bus
=============  ===============================================================

The logic runs on the 50 MHz reference (clk). The divider output fb is a
second clock, on whose two edges the band counters run. Every other register
is on the rising reference edge, except pfd_en, which is on the falling edge.

2. Ports
--------

The port list of olomark_logic is fixed, because the behavioural model packs
it into one input and one output vector for ngspice's d_cosim. The names
follow the top-level ports of ``cells/olomark.spice``. The reference is named
clk and the monitor bit stream_bit, because ref and bit are SystemVerilog
keywords. The ports are listed below.

===========  ===  =====  ======================================================
Port         Dir  Width  Function
===========  ===  =====  ======================================================
clk          in   1      Reference clock, 50 MHz (ref of the top level)
rst_n        in   1      Asynchronous reset, active low
fb           in   1      Divider output, clock of the band counters
fine_ok      in   1      Fine window of the detector, set on the falling
                         reference edge
coarse_ok    in   1      Coarse window of the detector, set on the falling
                         reference edge
stream_bit   in   1      Monitor bit (bit of the top level)
strobe       in   1      Monitor strobe, one a monitor cycle
addr         in   5      Register address
wdata        in   16     Write data
we           in   1      Write enable, sampled on the rising clk edge
rdata        out  16     Read data of the address of the previous clock
n            out  5      Divide ratio
band         out  6      Ring band code
icp          out  4      Pump current code
trim         out  7      Offset trim, two's complement, code 0 is mid scale
en           out  1      Enable of bias, pump and ring
pfd_en       out  1      Detector enable, changes on the falling clk edge
hold         out  1      Filter held at the mid tap
hold_up      out  1      With hold, filter held at the upper tap
hold_down    out  1      With hold, filter held at the lower tap
zero         out  1      Monitor zero reading
swap         out  1      Monitor pump swap
preset       out  1      Monitor integrator preset
lock         out  1      Lock flag, also status bit 0
===========  ===  =====  ======================================================

After reset every output is known. en, pfd_en and the lock flag are low, hold
and preset are high, n is 24, band is 32, icp is 7 and trim is 0. The reset
is released on the second rising clk edge after rst_n rises, so the bus takes
writes from the third.

3. Registers
------------

The registers sit on a synchronous bus. A write takes effect on the rising
clk edge with we high, and rdata shows the register addressed on the clock
before. The register map is given below.

=======  ==============  ======  ===========================================
Address  Name            Access  Content
=======  ==============  ======  ===========================================
0x00     N               rw      [4:0] divide ratio, 12 to 24, clamped. A
                                 write restarts the sequence. Reset 24
0x01     CONTROL         rw      [0] band override, [1] trim override,
                                 [2] sweep (write 1), [3] restart (write 1)
0x02     BAND_OVERRIDE   rw      [5:0] band used with band override. Reset 32
0x03     TRIM_OVERRIDE   rw      [6:0] trim code used with trim override
0x04     GAIN_REFERENCE  rw      [9:0] gain count of the nominal loop gain.
                                 Reset 15
0x05     STATUS          r       Status bits, below
0x06     READING         r       Last monitor reading, 0.25 ps an LSB
0x07     LOOP            r       [5:0] band, [9:6] icp, [13:10] state
0x08     TRIM            r       [6:0] trim code, [15:8] readings taken
0x09     GAIN            r       [9:0] last gain count
0x0a     STEP            r       [9:0] trim step used, 1/64 ps a code
0x0b     POINT           r       [6:0] trim code of the last reading,
                                 [15:8] readings taken
0x10     ICP_12          rw      [3:0] nominal pump code at N = 12. Reset 9
...      ...             rw      One a divide ratio
0x1c     ICP_24          rw      [3:0] nominal pump code at N = 24. Reset 9
=======  ==============  ======  ===========================================

The state field counts 0 off, 1 bias wait, 2 band search, 3 loop close,
4 coarse lock wait, 5 lock wait, 6 trim, 7 tracking, 8 sweep and 9 halt. The
status bits are listed below. All but the first two are sticky and are cleared
by a restart.

===  ===============  ========================================================
Bit  Name             Set when
===  ===============  ========================================================
0    lock             Lock flag
1    coarse_lock      Coarse lock
2    cal_done         Trim finished inside the trim range
3    cal_fail         Trim reached an end of its range, or a monitor timeout
4    out_of_range     The confirming count missed the reference
5    monitor_run      Monitor flag for four equal bits in a row
6    monitor_zero     Monitor flag for a zero reading far from mid-count
7    monitor_strobe   Monitor flag for a missing strobe
8    monitor_sat      Monitor flag for a saturated reading
9    wait_timeout     Band search or coarse lock timed out
10   lock_timeout     No lock flag within the wait, trim started from coarse
                      lock
11   monitor_timeout  No monitor reading within its wait
12   loss_seen        Loss of lock restarted the band search
13   gain_error       Gain count under a quarter of GAIN_REFERENCE
14   sweep_active     Sweep in progress
15   sweep_stopped    A sweep reading left +-400 ps
===  ===============  ========================================================

4. Sequence
-----------

After reset the sequencer raises en and waits 1 us for the bias. It then runs
the band search with hold asserted, releases hold, and raises pfd_en one clock
later on a falling reference edge. pfd_en therefore rises half a period before
the next rising reference edge, and the first pump pulse has the sign and
width of the phase error whichever edge leads. The sequencer waits for coarse
lock and then for the lock flag, trims the offset, and tracks. The waits are
listed below.

================  =================================  =========================
State             Ends on                            Timeout, then
================  =================================  =========================
Bias wait         50 cycles (1 us)                   None needed
Band search       Search done (770 cycles)           2047 cycles, halt
Coarse lock wait  Coarse lock                        1024 cycles, search again
Lock wait         Lock flag                          512 cycles, trim starts
                                                     from coarse lock
Trim              Trim done                          Each reading 20000
                                                     cycles, cal_fail
Tracking          Loss of lock, write of N, sweep    None
================  =================================  =========================

Loss of lock in the lock wait, the trim or tracking opens the loop, sets
loss_seen and starts the band search again. After a new lock the trim code is
kept, and the trim runs again only if it had not finished. A write of N, or
of the restart bit, clears the status and starts again from the bias wait,
with the trim code kept as the trim's starting point. An out_of_range result
halts the sequencer with the loop open until the next restart.

The lock time from reset is budgeted below in reference cycles. The measured
times are in section 9.

=======================================  ========  ======
Step                                     Cycles    us
=======================================  ========  ======
Reset release and bias wait              53        1.06
Search, six steps of 8 + 32              240       4.80
Confirming counts, two of 8 + 32         80        1.60
Gain count, two windows of 25 + 192      434       8.68
Icp scaling and loop close               Up to 18  0.36
Coarse lock (32 cycles) and lock flag    64        1.28
(32 cycles) after the loop settles
Total before loop settling               889       17.8
=======================================  ========  ======

5. Band search and gain count
-----------------------------

With hold asserted the search counts rising fb edges over 32 reference cycles
a step, 8 cycles after each band change. Each of the six steps tries the next
bit and keeps it if the count is 32 or less, so the search ends on the highest
band that is not faster than the reference. The ring is monotonic in band
code (tuning bench, row band_monotonic). The chosen band and the band above it
are then counted once more and the closer one is kept. If the kept count is
more than 4 from 32 (12.5 %), out_of_range is set and the loop stays open.
Because both end codes are counted, a ring that misses at either end of the
range is flagged.

The gain count holds the filter at the lower tap and then at the upper tap,
waits 25 cycles after each step, and counts both edges of fb over 192 cycles.
The difference of the two counts is

    D = 2 x 192 x (v_up - v_down) x (Kvco / N) / fref

With the tap span of 0.187 to 0.207 V that the model's fit measured at the
three corners, D is 72 to 79 counts per unit of Kvco/f. The fitted bands
give D = 10 at ss_125C_1v71 and N = 24 (Kvco/f 0.14 per volt at the lock
point) and D = 41 at ff_n40C_1v89 and N = 12 (0.53 per volt). Counting both
edges doubles the count for the same time, and the 192-cycle window keeps the
quantisation of two counts at most to 20 % of the least D.

The pump code follows the measured gain so that Icp x Kvco/f stays at its
nominal value.

    icp = floor(ICP_N x GAIN_REFERENCE / D + 1/2), limited to 1 to 15

ICP_N is the register of the current N. The division is done by repeated
addition in up to 15 clocks. A count under a quarter of GAIN_REFERENCE, or a
negative one, sets gain_error and keeps ICP_N. The rule is the same as the
model's (icp_code in ``model/fit.py``), which the unit tests check through the
RTL at counts of 2 to 38, the limit at 15 and the gain_error case included.

The crossover is close to Icp R (Kvco/f) fref / 2 pi. GAIN_REFERENCE is the
count at which the code is ICP_N, so it sets the loop gain. Its reset value of
15 is the count at a Kvco/f of 0.2 per volt, where code 7 (70 uA) with the
14 kOhm filter resistor gives a crossover near 1.6 MHz. The table below gives
the loop readings of the model fitted to the schematic cells for four values
of the reference, over N = 12 to 24 with the band and code that the logic
sets. The plan asks for a crossover of 1.3 to 2.1 MHz, a closed-loop -3 dB
frequency under 3.7 MHz and at least 57 deg of margin.

=========  =================  =================  =================  ===========
Reference  tt_027C_1v80       ss_125C_1v71       ff_n40C_1v89       Worst
=========  =================  =================  =================  ===========
14         1.47 to 1.79 MHz   1.35 to 1.73 MHz   1.38 to 1.87 MHz   56.1 deg
15         1.54 to 1.89 MHz   1.60 to 1.93 MHz   1.56 to 2.00 MHz   3.31 MHz,
                                                                    57.2 deg
16         1.75 to 1.95 MHz   1.60 to 1.93 MHz   1.60 to 2.03 MHz   3.37 MHz,
                                                                    57.4 deg
22         2.24 to 2.60 MHz   2.28 to 2.70 MHz   2.24 to 2.71 MHz   5.02 MHz
=========  =================  =================  =================  ===========

The corner columns give the range of the crossover and the last column the
reading that misses or binds. A reference of 14 drops the ff code to 2 at
N = 12 and 13 and with it the margin. The figures come from one run of the
model's fit at each corner (fit_all of ``model/fit.py``), whose loop gain
was evaluated with each reference (loop_table of ``model/loopmodel.py``).

The table was made with the nominal code of 7 and the pump model's DC
current. The pump delivers 0.75 to 0.83 of that current per unit of small
phase error (model document, section 3), and with that share code 7 left the
least crossover at 1.183 MHz at ss_125C_1v71 and the jitter estimate at
13.05 ps at ff_n40C_1v89, so ICP_N was raised to 9 with the reference kept at
15. ICP_N is the same for every N, because within one corner the crossover
moves more with the rounding of the code than with N. In the model bench's
lock runs at code 9 the logic set codes 5 and 8 at N = 12 and 24 at
tt_027C_1v80, 7 and 15 at ss_125C_1v71 and 3 and 5 at ff_n40C_1v89 (model
document, section 8).

6. Lock detection
-----------------

fine_ok and coarse_ok are registered on the rising edge. Coarse lock is set
after 32 cycles of coarse_ok in a row during which fb gave 31 to 33 rising
edges. The count is allowed one edge either way because in lock an fb edge
lies next to the rising reference edge on which the count is sampled. The lock
flag is set after a further 32 cycles of fine_ok in a row and cleared by the
first cycle without it. After coarse lock the cycles are taken in blocks of
32. A block with 4 or more cycles without coarse_ok, or with a count outside
31 to 33, is a loss of lock.

7. Trim and sweep
-----------------

The trim starts from the lock flag, or from coarse lock when the lock wait
times out. Each reading is a whole monitor measurement (zero reading and
reading, 328 us). A positive trim code sources current into the filter and
moves the static phase error by about -4 ps a code. The trim takes three
steps.

1. The first reading r1 moves the code by round(r1 / 4 ps).
2. After 512 cycles of settling, the second reading r2 moves it by
   round(r2 / step). The step is the measured (r1 - r2) / move when the first
   move was 16 codes or more, limited to 2 to 6 ps a code (50 % of nominal),
   and 4 ps otherwise, so a near-zero move never sets the step.
3. cal_done is set. A move past -64 or 63 stops at the end code and sets
   cal_fail instead.

A reading with any monitor flag freezes the trim at its code, sets the flag in
the status and ends the trim without cal_done. A trim override skips the trim
and drives TRIM_OVERRIDE.

A write of the sweep bit in tracking starts a sweep. It steps the code from
-64 to 63, waits 256 cycles at each code and takes a reading there, which the
POINT and READING registers show. Loss of lock is suspended and the lock flag
is held low for the whole sweep, because the sweep moves the error on purpose.
The sweep stops when a reading leaves +-400 ps (sweep_stopped) or is flagged.
At its end the code returns to its value before the sweep, and the sweep mode
lasts 256 cycles more so that the loop settles with loss of lock suspended.

8. Clocks, crossings and reset
------------------------------

The logic has two clocks. clk is the 50 MHz reference. fb is the divider
output, which reaches 227 MHz when the top band runs at the top of the control
window at N = 12 (2719 MHz, tuning bench at ff_n40C_1v89, schematic). In fb's
domain only two 10-bit counters run, one on each edge of fb, each with a
registered Gray copy. The reference domain samples each Gray word through two
flops and converts it to binary. This is safe at any ratio of the clocks,
because only one bit of a Gray word changes at an fb edge. The fb domain has
its own reset synchroniser clocked by fb, so it leaves reset only once fb
runs.

pfd_en is registered on the falling clk edge from a rising-edge register,
which is a half-cycle (10 ns) path. fine_ok and coarse_ok come from flops of
the detector clocked on the falling reference edge and are registered on the
rising edge, also a half-cycle path. strobe and stream_bit come from the
monitor's latch, which changes on the falling reference edge. rst_n is
asserted asynchronously and released through two flops on clk.

9. Verification
---------------

9.1 Lint, synthesis and reset
.............................

The modules were linted with ``verilator --lint-only -Wall`` with no warning.
They were synthesised with Yosys ``read_slang`` and ``synth -top
olomark_logic``, and ``check -assert`` found no problem. The generic netlist
holds 686 flip-flops (20 of them on falling edges, pfd_en and the
falling-edge fb counter) and 5127 cells, the monitor's reading logic
included.

The reset test (``tb/logic/reset_tb.sv``, Icarus) asserts rst_n before any
clock edge and checks every output bit for an unknown value at once, over
4 cycles in reset, over 3000 cycles after release with fb running and a
random monitor stream, and over 200 cycles after a write of N. It prints
reset_unknowns, the number of unknown output bits found, which was 0. With the
reset of the band register taken out of a copy of the RTL, it found 348.

9.2 Logic bench
...............

``benches/logic.py`` (bench logic) builds the Verilator harness
``tb/logic/harness.cpp`` and closes the logic around a loop that follows the
model's fit, event by event within each reference cycle. The harness models
the blocks as listed below.

* The ring follows a quadratic through three knots of its band at the hold
  taps and continues straight beyond them, with the soft 10 MHz floor of the
  model's ring.
* The divider takes N as its count wraps and delays both fb edges by the
  fitted divider delay. fb is high for one clk2 period, 4 + (N mod 4) ring
  periods, taken as the count fitted at N = 24 plus N mod 4.
* The tri-state detector resets its outputs the fitted reset width after the
  later edge, and is held clear while pfd_en is low.
* The pump sums the fitted currents of the code's bits for up and for down,
  shaped by the fitted quadratic in vctrl over the control window and held at
  its value at the window's ends outside it. The trim current is the fitted
  trim unit times the current code and the trim code. An offset current sets
  the untrimmed static phase error of a case.
* The series R with C1 and the shunt C2 are integrated exactly between events,
  and vctrl is kept 50 mV inside the rails.
* Hold drives both filter nodes to the fitted tap through the node resistance
  that gives the tap's fitted source resistance at vctrl, solved exactly.
* The fine and coarse windows compare the error between each reference edge
  and the nearest fb edge with the fitted late and early widths, and are
  registered on the falling edge.
* The monitor is a first-order modulator giving one bit every two reference
  cycles, with density (5 ns + gain x interval + offset) / 10 ns and its own
  offset in the zero reading. It takes zero, swap and preset at each monitor
  cycle boundary and holds strobe high at one rising clk edge of each monitor
  cycle.

The parameters of each corner are in ``tests/cases/logic/``, one file a
corner. Each was copied from one run of the model's fit at that corner on the
schematic cells (fit_all of ``model/fit.py``, through signoff sim with a
command bench that writes the fit, project commit 531cbd5d96a0, 114 to 126
CPU seconds a corner). A band that the fit did not count is filled by the
fit's own rule, so the bands above 48 are extrapolated and run faster than
the tuning bench measured them. The monitor has no fit and keeps its design
values. The harness was run by hand from three phases at every N of the three
corners. Its search and gain count land within one band and two counts of the
fit's. The code is the fit's or the next one, except at ss_125C_1v71 and
N = 21, where a count of 10 against the fit's 12 gives code 11 against 9.

The cases are in ``tests/cases/logic/cases.toml`` and their checks in the
bench. Lock cases need the lock flag, no locked cycle with an error of
100 ps or more, lock within 30 us, cal_done and an error after trim of 25 ps
or less. Gain cases need D of at least 10 and a loop gain (Icp code x Kvco/f)
within 25 % of ICP_N x GAIN_REFERENCE / (2 x 192 x tap span). The sweep needs
all 128 codes in order, no band search, the code put back and a slope within
10 % of the trim step. Monitor cases need a flag and a trim code left at 0
with no cal_done. The drift and write cases need a new band search and lock
flag within 30 us and no locked cycle at 100 ps or more. logic.failures counts
the failed checks that are not listed in ``tests/cases/logic/misses.txt``.

The results below come from ``signoff sim signoff/olomark.toml logic
--corner tt_027C_1v80`` (loop fitted to the schematic cells, 191 checks,
three of them listed misses, 50 to 59 CPU seconds a run with the harness
build).

============================  ==================================================  ======
Case                          Figures                                             Result
============================  ==================================================  ======
lock_tt, ss, ff at N = 12,    Lock flag 17.9 to 18.5 us from reset, largest       Pass
18, 24, 20 ps untrimmed       locked error 13 to 22 ps, error after trim
                              -0.2 to 2.7 ps
lock_tt_n12, lock_tt_n24      lock_us_n12 = 18.16, lock_us_n24 = 17.88            Pass
lock_ff_n14, four phases      Band 15 or 16 chosen across the range step,         Pass
                              lock 18.3 to 18.4 us
lock_jitter, 3 ps a cycle     Largest locked error 56 ps, error after trim        Pass
random walk, 40 ps            1.0 ps
out_of_range_slow, ring       out_of_range set on band 63, halted, no coarse      Pass
scaled to 0.55 at ss          lock and no lock flag
offset_90                     Error 86.8 ps before trim and 1.2 ps after, code    Pass
                              24, lock flag at 18.5 us
offset_300                    Code 63 and cal_fail, 70 ps left, no locked cycle   Pass
                              at 100 ps or more
trim_small_move, true step    First move of 2 codes, nominal step kept, -2.1 ps   Pass
5.4 ps                        after trim
trim_measured_step, true      Step measured 4.64 ps a code (true 4.65), error     Pass
step 4.65 ps, 150 ps          -2.1 ps after trim
trim_monitor_offset           Monitor 3 % low, 40 ps offset and 35 ps in the      Pass
                              zero reading, 54.9 ps before, -5.7 ps after
sweep_full                    128 readings, slope -3.58 ps a code (true -3.58),   Pass
                              residual 1.4 ps, no loss of lock, code put back
sweep_stop, 300 ps            Stopped on the first reading (524 ps), code put     Pass
                              back, no band search
write_n_24_to_12              Lock flag again 18.1 us after the write, band       Pass
                              41 to 14
Monitor garbled, stuck,       Flags run, run and zero, run zero and strobe,       Pass
strobe-less, stuck low then   run zero and saturated. Trim code 0, no cal_done
high
Gain, Kvco/f 0.21, 0.29 and   D 13 to 15, 20 to 22 and 27 to 29. Icp 7 or 8, 5    Pass
0.36 on the ss, tt and ff     and 4. Loop gain 1.01 to 1.15 of nominal
taps, N = 12 and 24, six
phases each
Gain on the fitted bands      D 13 and Icp 8 at ss N = 24 (0.18 per volt          Pass
                              between the taps, loop gain 0.97), D 41 and Icp 3
                              at ff N = 12 (0.53 per volt, loop gain 1.21)
drift_down_tt_n24, bands      Loss of lock, band 41 to 47, lock flag again        Pass
17.6 % slower over 200 us     16.7 us after the loss, loss_seen set
drift_up_tt_n24, bands        Locked on band 42 throughout at vctrl = 0.109 V,    Listed
22.0 % faster over 200 us     no loss of lock and no new search                   miss
============================  ==================================================  ======

The two drift cases apply the largest shifts of band 42 that the tuning
bench's drift run measured (tt, schematic, band chosen for 1200 MHz at -40 C
and 1.89 V). The upward shift leaves the loop locked 0.34 V under the control
window, because the fitted curve continued straight still reaches 1200 MHz
there and the logic has no view of vctrl. The three checks of that case are
listed misses, and the failure notes record the case.

The bench checks the logic against the model, not against the transistors.
The monitor in it is ideal apart from the offsets and gain of one case, and
the ring and pump outside the fitted taps and window follow the model's
continuation, not a measurement.

9.3 Fault
.........

The fault ``tests/faults/logic_trim_flags.patch`` makes the trim freeze only
on a saturated reading. Applied to a copy of the project under ``build/`` and
run there, the bench reported failures = 6 (51 CPU seconds), in the cases
monitor_garbled, monitor_stuck and monitor_nostrobe. The case with the
comparator stuck low and then high still passes under the fault, because its
reading saturates.

10. Build
---------

``tb/logic/build.sh FOLDER`` builds the Verilator harness, which reads cases
from its standard input and prints one result line a case. The bench builds
its own copy in its run folder, so a planted fault is always built.
``make build`` builds one into ``build/logic``. The unit tests in
``tests/test_logic.py`` check the bench's parsing and checks, and run the
harness on cases with known answers (static error against offset and trim,
the gain count, the pump code against the model's rule, the divider delay
and the drift in both directions). They take a built harness from
OLOMARK_LOGIC_HARNESS when it is set.
