.. ===========================================================================
.. monitor_reading.rst      Time-monitor reading logic
.. ===========================================================================

Time-monitor reading
====================

1. Design
---------

The time monitor is a first-order delta-sigma modulator that delivers one bit
every 40 ns cycle. Its bit density is (D + interval) / 10 ns, where the
interval is t_fb - t_ref and D is the delay that the monitor adds to the
feedback edge. A measurement consists of a zero reading, in which
both edge inputs of the monitor are taken from the reference, followed by the
reading proper. Each of the two readings lasts 4096 cycles. The integrator is
preset before each reading, and the pump's swap is asserted from cycle 2048 to
the end of the reading, so that the pump's up/down current ratio cancels.

Within each reading, the bits of each half of 2048 cycles are weighted by a
triangular window that restarts at the swap. The weight of cycle k of a half is
min(k, 2048 - k), so each half's weights sum to exactly 2^20 and the weight is
zero at the swap. The window sums of the two halves are added, which averages
their densities. The ratio error is thereby reduced to second order (0.12 %
for a 5 % ratio error). The zero reading's sum is subtracted from the reading's
sum, which removes the delay D and the pump offset.

The delay must keep the density well inside 0.3 to 0.7 at every corner, so it
is not a gate delay or an RC, which spread about 2.5 times. In tmon_edge a
ramp of 10 uA on two MIM units starts at the feedback edge, and a comparator
ends the charge where it crosses a reference ramp of the same current on five
units. The reference ramp runs over the reference high time (20 to 30 ns of
the cycle) and holds its level into the next cycle. D is therefore 2/5 of the
reference high time plus the comparator's own delay, and only ratios of like
MIM units and like mirrors enter it. The integrating capacitor is 4 pF, so
the state swings about 25 to 75 mV either side of vmid.

The reading is 10 ns x (d - d0) in units of 0.25 ps. With S the window sum over
both halves, d - d0 equals (S - S0) / 2^21, and the logic computes::

    reading = ((S - S0) x 625 + 2^14) >> 15

with an arithmetic shift, then saturates the result to a signed 16-bit value.
It never wraps.

2. Sequence
-----------

The logic runs on the reference clock (50 MHz). A slot is two clock periods,
which is one monitor cycle. The sequence is started by a one-clock pulse on
start while busy is low, and it runs through the states below.

=========  =====================  =========  ======  ================
State      Length                 zero       preset  swap
=========  =====================  =========  ======  ================
IDLE       until start            0          1       0
PRESET     4 slots                1, then 0  1       0
SETTLE     2 slots, bits dropped  1, then 0  0       0
COUNT      4096 bits              1, then 0  0       1 from bit 2048
DONE       1 clock                0          1       0
=========  =====================  =========  ======  ================

The zero reading (zero = 1) runs PRESET, SETTLE and COUNT first, and the
reading proper (zero = 0) runs them again. A whole measurement takes 8204 slots
(328 us). The two settling slots are dropped because their bits may still come
from preset cycles in the monitor.

3. Ports
--------

The ports of olomark_tmon are listed below. Every output is set by the
active-low asynchronous reset.

===========  =====  =====  =================================================
Port         Dir    Width  Function
===========  =====  =====  =================================================
clk          in     1      Reference clock, 50 MHz
rst_n        in     1      Asynchronous reset, active low
start        in     1      Starts a measurement when busy is low
strobe       in     1      One pulse per monitor cycle, marks a new bit
stream_bit   in     1      Monitor bit, sampled with strobe
zero         out    1      Both monitor edge inputs from the reference
swap         out    1      Pump and comparator sense exchanged
preset       out    1      Integrator held at its start state
busy         out    1      Measurement in progress
valid        out    1      reading and flags hold a finished measurement
reading      out    16     Signed reading, 0.25 ps per LSB
flags        out    4      Stream flags, see section 5
===========  =====  =====  =================================================

The reset value is 1 for preset and 0 for every other output.

4. Interface timing
-------------------

The logic samples strobe and stream_bit on every rising clock edge, and a bit
is taken on the sampled rising edge of strobe. The monitor's signals are
timed as follows, in ns from the rising reference edge that opens a monitor
cycle. Stream_bit, strobe and swap were measured in the stream run of the
timemon_stream bench (tt_027C_1v80, schematic). The charge row adds the
charge length at 0 ps that the loop model's monitor fit gives at the same
corner (4.75 ns, schematic) to the cycle opening of that run, and the latch
and discharge rows give the reference edges that set them.

============  ============  ================================================
Signal        Time (ns)     Use
============  ============  ================================================
charge        0.6 to 5.5    interval (here 150 ps) plus the delay
latch         10 to 20      comparator latch clock, inside the monitor
stream_bit    from 10.7     held until 10.7 ns of the next cycle
strobe        10.5 to 30.5  to the logic, sampled high on the edge at 20 ns
discharge     20 to 30      when the bit is 1
swap window   30.8 to 40    swap reaches the pump and comparator
============  ============  ================================================

The logic finds strobe high on the edge 20 ns into each cycle and low on the
edge that opens the next one, with 9.33 to 9.60 ns of margin on either side
at the three corners.

The outputs zero, swap and preset change just after a rising clock edge. The
monitor retimes swap and preset itself. Swap passes to the pump and the
comparator only between the end of the discharge and the next cycle, so the
logic may change it at any time, and it raises swap on the edge that samples
the strobe of counted bit 2047. The monitor's first swapped cycle is then
counted bit 2048. At that point the monitor adds one discharge packet to the
integrator, which puts the state into the range that the swapped modulator
keeps. Preset rises at once and is released on the falling reference edge
that follows its fall, so it must fall while the reference is high, as it
does one logic delay after a rising edge. The first cycle then opens on the
next rising edge, and the logic drops the strobes of that cycle and the next
one before it counts. zero changes only while preset is held.

The timemon bench drives the assembled monitor with this timing and prints
the margins, and tests/test_tmon.py traces the logic's swap and preset
against the monitor's cycles through Verilator.

5. Register format and flags
----------------------------

The reading register holds a two's complement value in units of 0.25 ps, with
the range and scaling shown below.

=====================  ==================  =========================
Field                  Value               Meaning
=====================  ==================  =========================
reading[15:0]          0x0001              +0.25 ps
reading[15:0]          0x7fff              +8191.75 ps or more
reading[15:0]          0x8000              -8192 ps or less
reading[15:0]          0x0640              +400 ps
reading[15:0]          0xf9c0              -400 ps
=====================  ==================  =========================

The flags are cleared by start and are sticky over the measurement. They are
defined in the following table.

====  ==========  =========================================================
Bit   Name        Set when
====  ==========  =========================================================
0     run         Four equal bits in a row in either reading
1     zero        Zero-reading density outside 0.3 to 0.7
2     strobe      A slot with no strobe in either reading
3     saturated   Reading clipped to the 16-bit range
====  ==========  =========================================================

A first-order modulator whose density lies strictly between 0.25 and 0.75
never produces four equal bits in a row once its state lies in its settled
range. The delay holds the density between 0.41 and 0.55 over +-400 ps at
every corner, sample and crossing that was run (sections 6 and 7), and the
monitor's swap kick keeps the state in range across the swap, so a healthy
stream never sets the run flag, while a random stream or a stuck comparator
sets it. The run count restarts at the swap, where the comparator offset
changes sides of the threshold. The zero flag is set when ``|S0 - 2^20| > 419430`` (20 % of full count).
A slot without a strobe contributes a 0 bit, so a dead monitor still ends the
measurement with the strobe flag set. Any flag makes the reading unusable for
trim.

6. Results
----------

The quantisation error was measured with the ideal modulator of the Python
model (model/tmon.py, quantisation_sweep), over 4001 intervals evenly spaced
from -400 to +400 ps and six draws of random start states for both readings,
seed 20261220. These are model figures and hold at every corner, because the
logic and the ideal modulator have no corner. The results are listed below.

=====================  ==============  ============
Pump up/down ratio     Worst (ps)      Rms (ps)
=====================  ==============  ============
1.00                   2.20            0.12
1.05                   2.55            0.30
0.95                   2.05            0.33
=====================  ==============  ============

The run limit is checked with the same model in tests/test_tmon.py. With the
delay set to 3.4 ns and 6.6 ns (density 0.3 to 0.7 over +-400 ps) and a
pump ratio of 0.95 or 1.05, no run flag is raised once the start state lies in
the modulator's settled range.

The logic was checked against the Python reference (model/tmon.py,
reading_reference) bit for bit through Verilator on ideal, random, stuck and
strobe-missing streams (tests/test_tmon.py). Synthesis in Yosys gives 74
flip-flops and 1154 generic cells before mapping.

Readings on transistor packets come from the timemon bench (benches/timemon.py),
run through signoff at each corner and on five mismatch samples at
tt_027C_1v80, all on the schematic with wire loads. The bench measures the
comparator threshold on a 5 mV staircase, the charge and discharge packets of
the assembled monitor over -400 to +400 ps and over integrator states around
its threshold, and the step that the swap kick adds. It iterates the zero
reading and 20 readings through olomark_tmon (Verilator) on those packets.
Intervals are taken at the monitor's pins. Every run, nominal or sample, does
the same work, because error_ps moves when any part of the threshold or
packet run is left out (failure note "Monitor benches take more than their
share of the CI time"). The figures are listed below.

=========================  ============  ============  ============  ==============
Figure                     tt_027C_1v80  ss_125C_1v71  ff_n40C_1v89  tt, 5 samples
=========================  ============  ============  ============  ==============
error_ps                   3.50          1.25          1.25          1.50 to 3.75
flagged_readings           0             0             0             0
density over +-400 ps      0.435-0.515   0.441-0.521   0.432-0.512   0.415-0.538
zero_offset_ps             -1.35         0.71          -1.83         -2.27 to 0.90
zero_discharge_ppm         111           108           -218          -159 to 82
kick_mv                    46.7          42.8          53.7          40.8 to 49.9
threshold_mv               2.52          2.52          2.52          -2.48 to 22.5
CPU time (s)               102           139           151           91 to 110
=========================  ============  ============  ============  ==============

The five samples read 2.50, 3.75, 1.50, 1.75 and 1.75 ps. threshold_mv is the
middle of the staircase step, so it is known to 2.5 mV, which is all that the
readings need. The staircase runs at reltol 1e-4 and the packet run at
reltol 3e-5 with a largest step of 200 ps. The looser staircase found the
same step at every corner and sample, and every figure above is the same as
with the staircase at reltol 3e-5, except threshold_mv, which moved by up to
0.014 mV with the mean of vmid.

Each run prints its own CPU time with that of its simulations. The runs were
made through signoff one at a time, beside the stream bench, on the shared
8-core machine at a load average of six to nine. Over the three corners and
five samples they took 14.7 CPU minutes, against 19.3 in the CI run of
commit db590ec and 26.1 in the previous runs of this table, which shows how
far the machine's load moves these times. Of a run's time the packet run
takes about 88 % and the staircase about 9 %. The readings on the prebuilt
Verilator harness take about 2 s (failure note "Monitor reading bench
rebuilt its Verilator harness in every run").

The whole monitor runs as a second bench, timemon_stream
(``benches/timemon.py --stream``), at the three corners. It measures the
threshold once more on a 250 uV staircase in each swap state, repeats the
packet run, and then runs 256 cycles of the assembled monitor at 150 ps,
driven with the logic's swap and preset timing. Its bit stream is compared
with the packet iteration from the same start state. The threshold, packet
and stream decks of this bench all run at reltol 1e-4 with a largest step
of 400 ps, so that the packets and the stream share one step control, while
the reading bench keeps reltol 3e-5 and 200 ps (failure note "Monitor stream
of 256 cycles does not fit a 30-minute run"). Its figures are listed below.

=========================  ============  ============  ============
Figure                     tt_027C_1v80  ss_125C_1v71  ff_n40C_1v89
=========================  ============  ============  ============
stream_mismatches          4             18            2
stream_count_divergence    1             2             1
stream_longest_run         2             3             2
interface_errors           0             0             0
strobe_margin_ns           9.50          9.33          9.60
swap_phase_ns              30.76         31.01         30.59
preset_margin_ns           9.66          9.54          9.74
power_uw                   275.2         263.9         299.3
CPU time (s)               540           796           773
=========================  ============  ============  ============

The three runs were made through signoff one at a time, beside the timemon
runs, on the shared 8-core machine at a load average of six to nine. The
stream's own transient took 450, 683 and 654 s of wall time at tt, ss and ff
with 88 904, 89 035 and 92 302 accepted points, and the staircases and the
packet run before it 90 to 119 s. The same decks took 808, 767 and 872 s in
the CI run of commit db590ec and 1064, 1008 and 966 CPU s in the previous
runs of this table, which shows how far the machine's load moves these
times. The bench fits its 30-minute limit at every corner. In the CI run it
took 40.8 CPU minutes, and with the timemon and detector benches the group
took 102.9 CPU minutes against the 65 that the CI budget gives it. The step
settings tried to cheapen the stream moved its charge packets or saved too
little (failure notes "Monitor stream of 256 cycles does not fit a 30-minute
run" and "Monitor benches take more than their share of the CI time"), so
that overrun and the bit mismatches stand in signoff/pending.

A first-order modulator's bit positions follow packet differences far below a
microvolt. At 150 ps the density is close to 0.5, so the stream alternates and
places a pair of equal bits about every 36 cycles, and the cycle of each pair
moves with sub-microvolt changes of the packets or the threshold. The packet
model leaves out the charge packet's dependence on the previous bit (about 10
to 30 uV), and at reltol 1e-4 the charge packet of a cycle moves by up to
about 90 uV with the placement of the time points, so a bit-for-bit match
(monitor_stream) is not reached over 256 cycles. The running counts of the
two streams (monitor_stream_count) follow the packets themselves and are the
comparison that bears on the reading.

7. Crossings
------------

The timemon bench was run once at the crossings that the specification's
ranges allow, through a configuration that adds these corners to the
sign-off set (schematic with wire loads). The stream bench was not run at
the crossings. The results are listed below.

=========================  ============  ============  ============  ============
Figure                     ss_n40C_1v71  ff_125C_1v71  tt, res and   tt, res and
                                                       cap high      cap low
=========================  ============  ============  ============  ============
error_ps                   4.50          3.50          0.25          1.50
flagged_readings           0             0             0             0
density over +-400 ps      0.466-0.546   0.435-0.515   0.424-0.504   0.440-0.520
zero_offset_ps             1.86          -2.18         -0.33         -0.86
zero_discharge_ppm         -12           -63           -41           73
kick_mv                    28.5          73.8          34.0          67.9
threshold_mv               -2.42         2.50          2.52          2.52
CPU time (s)               261           225           242           233
=========================  ============  ============  ============  ============

Every monitor row of the timemon bench holds at the four crossings. The
largest error is 4.50 ps at ss_n40C_1v71, which also has the largest gain
error (-0.64 %). Before the delay was referred to the reference high time,
the bench stopped at three of these crossings and read a density of 0.724 at
the fourth (failure note "Monitor delay followed the bias current and the
capacitor corner").

8. Packet method for other benches
----------------------------------

Other benches measure the monitor's packets in their own runs and read
intervals through the logic with the functions of benches/timemon.py listed
below. env is an Environment(header, netlist, folder, vdd), built by
environment() from the signoff variables or by the calling bench, whose
netlist must hold tmon_edge, tmon_pump, tmon_comp and bias.

============================================  ====================================================
Function                                      Result
============================================  ====================================================
measure_packets(env, fine=True, extra="",     Packets(model, v_start, residual, vmid) at the run's
options=TRAN_OPTIONS, step=MAX_STEP,          corner and on the given step control, vmid at the
threshold_options=None)                       operating point; the staircases take
                                              threshold_options when given
read(model, interval_ps, v_start,             Reading(reading_ps, flags, density, zero_density)
harness=None, zero_bits=None)                 of one zero reading and one reading
reading_bits(model, interval_ps, v_start,     the 4096 bits that the logic counts
zero=False)
mismatch_sample()                             True when signoff runs a mismatch sample
monitor_harness(folder)                       the harness of build/tmon when it is current, else
                                              one built in folder
============================================  ====================================================

Mismatch is drawn device by device in netlist order, so every deck of one
sample must list the same devices in the same order up to the monitor. extra
is netlist text that measure_packets places before the monitor in each of its
decks, so that a bench can keep the order of its own decks. A bench that
instead places its own blocks after the monitor, as preamble() and MONITOR
allow, needs no extra. A bench that compares its own transistor run with the packet
model must pass that run's options and largest step to measure_packets.

9. Build
--------

The Verilator harness is built by tb/tmon/build.sh, which takes the output
folder as its argument (default build/tmon). The Python function
model.tmon.reading builds the harness on demand in a temporary folder, unless
OLOMARK_TMON_HARNESS names a harness that has already been built. The
timemon and detector benches take the harness of build/tmon when it is no
older than its sources, because a build costs about 38 CPU s a run.
