.. ===========================================================================
.. logic.rst      Loop control logic
.. ===========================================================================

Loop control logic
==================

1. Design
---------

The control logic starts the loop, chooses its band and pump current, closes
it, detects lock and trims the pump's offset from the time monitor's reading.
It is synthesisable SystemVerilog in ``rtl/`` with olomark_logic as its top,
which joins the modules below with the monitor's reading logic (olomark_tmon,
described in the monitor reading document).

=============  ===============================================================
Module         Function
=============  ===============================================================
olomark_seq    Sequencer: bias wait, band search, loop close, lock, trim,
               tracking, every wait with a timeout, restart on a write of N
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

The port list of olomark_logic is fixed, and the behavioural model packs it
into one input and one output vector for ngspice's d_cosim. The names follow
the top-level ports of ``cells/olomark.spice``, except that the reference is
clk and the monitor bit is stream_bit, because ref and bit are SystemVerilog
keywords.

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
hold         out  1      Filter held at vmid
hold_up      out  1      With hold, filter held at vmid + 0.1 V
hold_down    out  1      With hold, filter held at vmid - 0.1 V
zero         out  1      Monitor zero reading
swap         out  1      Monitor pump swap
preset       out  1      Monitor integrator preset
lock         out  1      Lock flag, also status bit 0
===========  ===  =====  ======================================================

After reset every output is known: en, pfd_en and the lock flag are low, hold
and preset are high, n is 24, band is 32, icp is 7 and trim is 0. The reset is
released on the second rising clk edge after rst_n rises, so the bus takes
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
                                 Reset 22
0x05     STATUS          r       Status bits, below
0x06     READING         r       Last monitor reading, 0.25 ps an LSB
0x07     LOOP            r       [5:0] band, [9:6] icp, [13:10] state
0x08     TRIM            r       [6:0] trim code, [15:8] readings taken
0x09     GAIN            r       [9:0] last gain count
0x0a     STEP            r       [9:0] trim step used, 1/64 ps a code
0x0b     POINT           r       [6:0] trim code of the last reading,
                                 [15:8] readings taken
0x10     ICP_12          rw      [3:0] nominal pump code at N = 12. Reset 7
...      ...             rw      one a divide ratio
0x1c     ICP_24          rw      [3:0] nominal pump code at N = 24. Reset 7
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
5    monitor_run      Monitor flag: four equal bits in a row
6    monitor_zero     Monitor flag: zero reading far from mid-count
7    monitor_strobe   Monitor flag: a missing strobe
8    monitor_sat      Monitor flag: reading saturated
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
the next rising reference edge, so the first pump pulse has the sign and width
of the phase error whichever edge leads. It waits for coarse lock and then for
the lock flag, trims the offset, and tracks. The waits are listed below.

================  =================================  =========================
State             Ends on                            Timeout, then
================  =================================  =========================
Bias wait         50 cycles (1 us)                   none needed
Band search       search done (770 cycles)           2047 cycles, halt
Coarse lock wait  coarse lock                        1024 cycles, search again
Lock wait         lock flag                          512 cycles, trim starts
                                                     from coarse lock
Trim              trim done                          each reading 20000 cycles,
                                                     cal_fail
Tracking          loss of lock, write of N, sweep    none
================  =================================  =========================

Loss of lock in the lock wait, the trim or tracking opens the loop, sets
loss_seen and starts the band search again. After a new lock the trim code is
kept, and the trim runs again only if it had not finished. A write of N, or
of the restart bit, clears the status and starts again from the bias wait with
the trim code kept as the trim's starting point. An out_of_range result halts
the sequencer with the loop open until the next restart.

The lock time from reset is budgeted below in reference cycles. The measured
times are in section 9.

=======================================  ========  ======
Step                                     Cycles    us
=======================================  ========  ======
Reset release and bias wait              53        1.06
Search, six steps of 8 + 32              240       4.80
Confirming counts, two of 8 + 32         80        1.60
Gain count, two windows of 25 + 192      434       8.68
Icp scaling and loop close               up to 18  0.36
Coarse lock, 32 cycles, and lock flag,   64        1.28
32 cycles, after the loop settles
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
range is flagged. The limit covers the widest gap between band centres at
vmid, 17 % at the first range step of ff (bands 15 and 16), where the nearer
band lies up to 8 % (2.5 counts) off 700 MHz, with one count of
quantisation.

The gain count holds the filter at vmid - 0.1 V and then at vmid + 0.1 V,
waits 25 cycles after each step, and counts both edges of fb over 192 cycles.
The difference of the two counts is

    D = 2 x 192 x 0.2 V x (Kvco / N) / fref = 76.8 x (Kvco/f at lock)

so D is 14 at the least Kvco/f of the bands in use (0.18 per volt, ss,
N = 24) and 28 at the 0.36 per volt of ff. A 32-cycle count of rising edges
would differ by only 1.3 to 1.9 counts. Counting both edges doubles the count
for the same time, and the 192-cycle window keeps the quantisation of two
counts at most to 14 % of D at ss. The count takes 8.7 us against the 5 us of
the first budget, and the whole lock stays under 19 us (section 9). A
prescaled ring count would be shorter, but the ring has no tap to the logic.

The pump code follows the measured gain so that Icp x Kvco/f stays at its
nominal value:

    icp = round(ICP_N x GAIN_REFERENCE / D), limited to 1 to 15

where ICP_N is the register of the current N. GAIN_REFERENCE is D at the
nominal loop gain, 22 for Kvco/f of 0.29 per volt. The division is done by
repeated addition in up to 15 clocks. A count under a quarter of
GAIN_REFERENCE, or a negative one, sets gain_error and keeps ICP_N.

6. Lock detection
-----------------

fine_ok and coarse_ok are registered on the rising edge. Coarse lock is set
after 32 cycles of coarse_ok in a row during which fb gave 31 to 33 rising
edges. The count is allowed one edge either way because in lock an fb edge
lies next to the rising reference edge on which the count is sampled. The lock
flag is set after a further 32 cycles of fine_ok in a row and cleared by the
first cycle without it. After coarse lock the cycles are taken in blocks of
32, and a block with 4 or more cycles without coarse_ok, or with a count
outside 31 to 33, is a loss of lock.

7. Trim and sweep
-----------------

The trim starts from the lock flag, or from coarse lock when the lock wait
times out. Each reading is a whole monitor measurement (zero reading and
reading, 328 us). A positive trim code sources current into the filter and
moves the static phase error by about -4 ps a code.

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

The modules were linted with ``verilator --lint-only -Wall`` with no warning,
and synthesised with Yosys ``read_slang`` and ``synth -top olomark_logic``
with no problem found by ``check``. The generic netlist holds 686 flip-flops
(20 of them on falling edges, pfd_en and the falling-edge fb counter) and 5124
cells, the monitor's reading logic included.

The reset test (``tb/logic/reset_tb.sv``, Icarus) asserts rst_n before any
clock edge and checks every output bit for an unknown value right away, over
4 cycles in reset, over 3000 cycles after release with fb running and a
random monitor stream, and over 200 cycles after a write of N. It prints
reset_unknowns, the number of unknown output bits found, which was 0. With the
reset of the band register taken out, it found 348.

9.2 Logic bench
...............

``benches/logic.py`` (bench logic) builds the Verilator harness
``tb/logic/harness.cpp`` and closes the logic around a behavioural loop,
event by event within each reference cycle, with the equations that the
behavioural model of the loop is to use:

* The ring frequency is linear in vctrl in each band through its two ends of
  the control window, 0.45 V and vdd - 0.45 V, and extended beyond them.
* The integer divider takes N at each rising fb edge and holds fb high for
  floor(N/2) ring cycles.
* The tri-state detector has a 250 ps reset and is held clear while pfd_en is
  low.
* The pump gives Icp = 10 uA a code, with up and down differing by the pump
  bench's mismatch, an offset current that sets the untrimmed static phase
  error, and a trim current of Icp/5000 a code.
* The series R with C1 and the shunt C2 are integrated exactly between events,
  and vctrl is kept 50 mV inside the rails.
* Hold settles the filter to vmid or vmid +- 0.1 V with a 100 ns time
  constant.
* The fine and coarse windows are widths of the error between each reference
  edge and the nearest fb edge, registered on the falling edge.
* The monitor is a first-order modulator giving one bit every two reference
  cycles, with density (5 ns + gain x interval + offset) / 10 ns and its own
  offset in the zero reading. It takes zero, swap and preset at each monitor
  cycle boundary and holds strobe high at one rising clk edge of each monitor
  cycle.

The parameters of each corner are in ``tests/cases/logic/``, one file a
corner, which names the run or design value of each number. The ring's band
ends come from one run of the tuning bench at each corner on the schematic.
The cases are in ``tests/cases/logic/cases.toml`` and their checks in the
bench. logic.failures counts the failed checks that are not listed in
``tests/cases/logic/misses.txt``, which is empty. The figures below come from
``signoff sim signoff/olomark.toml logic --corner tt_027C_1v80`` (behavioural
loop, 187 checks, 32 CPU seconds with the harness build).

============================  ==================================================  ======
Case                          Figures                                             Result
============================  ==================================================  ======
lock_tt, ss, ff at N = 12,    lock flag 17.7 to 18.4 us from reset, largest       pass
18, 24, 20 ps untrimmed       locked error 11 to 15 ps, error after trim
                              -0.6 to 0.8 ps
lock_tt_n12, lock_tt_n24      lock_us_n12 = 18.20, lock_us_n24 = 17.88            pass
lock_ff_n14, four phases      bands 15 or 16 chosen across the 17 % gap,          pass
                              lock 18.4 to 18.6 us
lock_jitter, 3 ps a cycle     largest locked error 48 ps, error after trim        pass
random walk, 40 ps            -0.7 ps
out_of_range_slow, ring       out_of_range set on band 63, halted, no coarse      pass
scaled to 0.55 at ss          lock and no lock flag
offset_90                     lock wait timed out, trim from coarse lock to       pass
                              code 21, error 80.2 ps before and -2.4 ps after,
                              lock flag at 357 us
offset_300                    code 63 and cal_fail, 39 ps left, no locked cycle   pass
                              at 100 ps or more
trim_small_move, true step    first move of 1 code, nominal step kept, -2.4 ps    pass
6 ps
trim_measured_step, true      step measured 5.16 ps a code (true 5.2),            pass
step 5.2 ps, 150 ps           error 1.2 ps after trim
trim_monitor_offset           monitor 3 % low, 40 ps offset and 35 ps in the      pass
                              zero reading: 50.8 ps before, -4.5 ps after
sweep_full                    128 readings, slope -4.00 ps a code, residual       pass
                              2.5 ps, no loss of lock, code put back
sweep_stop, 300 ps            stopped on the first reading (538 ps), code put     pass
                              back, no band search
write_n_24_to_12              lock flag again 18.0 us after the write, band       pass
                              41 to 13
monitor garbled, stuck,       flags run, run and zero, run zero and strobe,       pass
strobe-less, stuck low then   run zero and saturated. Trim code 0, no cal_done
high
gain, Kvco/f 0.21 (ss), 0.29  D 15 to 17, 21 to 23 and 27 to 29. Icp 9 or 10,     pass
(tt), 0.36 (ff), N = 12 and   7, 5 or 6. Loop gain 0.90 to 1.08 of nominal
24, six phases each
gain on the measured bands    D 14 and Icp 11 at ss N = 24 (0.18 per volt),       pass
                              D 31 and Icp 5 at ff N = 12 (0.40 per volt)
drift_ff_n24, band to 1356    loss of lock, band 35 to 31, lock flag again        pass
to 1545 MHz over 200 us       17.4 us after the loss, loss_seen set
============================  ==================================================  ======

The checks of each kind are these. Lock cases need the lock flag, no locked
cycle with an error of 100 ps or more, lock within 30 us, cal_done and an
error after trim of 25 ps or less. Gain cases need D of at least 10 and a
loop gain (Icp code x Kvco/f) within 25 % of 7 x 0.29 per volt. The sweep needs
all 128 codes in order, no band search, the code put back and a slope within
10 % of the trim step. Monitor cases need a flag and a trim code left at 0
with no cal_done. The drift and write cases need a new lock flag within 30 us
and no locked cycle at 100 ps or more.

The bench checks the logic against a model, not against the transistors. The
monitor in it is ideal apart from the offsets and gain of one case, and the
hold voltages and the detector's windows are design values, not measured
ones.

9.3 Fault
.........

The fault ``tests/faults/logic_trim_flags.patch`` makes the trim freeze only
on a saturated reading. Applied by hand to a copy of the project under
``build/``, the bench reported failures = 6, in the cases monitor_garbled,
monitor_stuck and monitor_nostrobe. The case with the comparator stuck low and
then high still passes under the fault, because its reading saturates.

10. Build
---------

``tb/logic/build.sh FOLDER`` builds the Verilator harness, which reads cases
from its standard input and prints one result line a case. The bench builds
its own copy in its run folder, so a planted fault is always built.
``make build`` builds one into ``build/logic``. The unit tests in
``tests/test_logic.py`` check the bench's parsing and checks, and run the
loop model on cases with known answers (static error against offset and trim,
the gain count), and take a built harness from OLOMARK_LOGIC_HARNESS when it
is set.
