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
MIM units and like mirrors enter it. The integrating capacitor is 4 pF, four
kit MIM units of 22.2 by 22.25 um, so the state swings about 25 to 75 mV
either side of vmid.

The reading is 10 ns x (d - d0) in units of 0.25 ps. With S the window sum over
both halves, d - d0 equals (S - S0) / 2^21, and the logic computes::

    reading = ((S - S0) x 625 + 2^14) >> 15

with an arithmetic shift, then saturates the result to a signed 16-bit value.
It never wraps.

The divider's feedback pulse is high for one clk2 period, which is
4 + 2 n1 + n0 ring periods. It is shortest at N = 24 (3.33 ns at 1200 MHz)
and longest at N = 15 (7 periods, 9.33 ns), and the delay ramp needs about
4 ns to cross. A flop therefore starts the ramp on the rising edge of the
selected input and holds it until win or preset clears the flop, whatever
the input does after. The second feedback edge of a cycle arrives inside win
and is ignored. Both ramps are precharged in the same window (10 to 20 ns of
the cycle) through like devices on one gate, so they leave dvdd on the same
reference edge and a change of dvdd between 20 and 40 ns does not move the
crossing.

The discharge packet is the pump current over the reference's high time, so
the reading's gain is 10 ns over that high time and the reference duty cycle
enters it directly. A reference at 49 or 51 % reads 2 % off, which is 8 ps at
400 ps. The benches drive ref as the loop does, from a 50 % source through
the chip's kit inverters into the detector's and monitor's inputs, whose
unequal edges leave 49.58 to 49.80 % at the monitor's pin over the corners
and crossings of sections 6 and 7. The figures there include that gain, and
the reading moves by 0.2 % of the interval for each 0.1 % of duty cycle away
from it.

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
timemon_stream bench (tt_027C_1v80, schematic, commit 880c8b0). The charge
row adds the delay after the feedback edge that the timemon bench measures
at the same corner and commit (5.25 ns) to that run's feedback edge, and the
latch and discharge rows give the reference edges that set them.

============  ============  ================================================
Signal        Time (ns)     Use
============  ============  ================================================
charge        0.6 to 5.4    interval (here 150 ps) plus the delay
latch         10 to 20      comparator latch clock, inside the monitor
stream_bit    from 10.7     held until 10.7 ns of the next cycle
strobe        10.5 to 30.5  to the logic, sampled high on the edge at 20 ns
discharge     20 to 30      when the bit is 1
swap window   30.7 to 40    swap reaches the pump and comparator
============  ============  ================================================

The logic finds strobe high on the edge 20 ns into each cycle and low on the
edge that opens the next one, with 9.36 to 9.62 ns of margin on either side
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
range. The delay holds the density between 0.39 and 0.55 over +-400 ps at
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
comparator threshold on a 5 mV staircase (four levels from -5 to 10 mV,
widened to +-30 mV only when their bits never change), the charge and
discharge packets of the assembled monitor over -400 to +400 ps and over
integrator states around its threshold, and the step that the swap kick
adds. It iterates the zero reading and 20 readings through olomark_tmon
(Verilator) on those packets. Intervals are taken at the monitor's pins.
Every run, nominal or sample, does the same work, because error_ps moves
when any part of the threshold or packet run is left out (failure note
"Monitor benches take more than their share of the CI time").

fb is driven with the divider's own pulse through the bench's source and kit
inverters. Six normal cycles of each swap state take N = 24's pulse
(3.33 ns), and three take N = 15's (9.33 ns). These three are the diagonal of
the interval and state grid, so the long pulses meet every interval and
every state. The bench also prints the charge delay after the feedback edge
at N = 24's pulse (delay_ps), its change from N = 24's pulse to N = 15's
(pulse_shift_ps), and the reference duty cycle at the monitor's pin
(ref_duty_pct). pulse_shift_ps is the mean of the two swap states, because a
reading weights them alike.

ref and fb are loaded as in the loop. After the monitor, the packet and
stream decks hold the gates that each input drives inside the detector and
5 fF of wire on each pin. Each input clocks two gates in each of the
detector's two flops and drives one inverter. In lock two of the four
clocked gates switch on every edge and two hold their outputs high, so the
load is one pfd_nand3 of twice the width in each state, with the detector's
own inverter, taken from cells/pfd.spice when the deck is written. fb takes
the same load as ref, because a rise time that differs between the two
inputs reads as an offset that the zero reading cannot remove. The edges at
the monitor's pins were measured in an 8-cycle stream probe at 150 ps
(tt_027C_1v80, schematic, largest step 10 ps). They are listed below beside
the loop's (design review, section 6).

==============================  ==========  ==========  ==========  ==========
Load on ref and fb              ref rise    ref fall    ref high    fb rise
==============================  ==========  ==========  ==========  ==========
monitor only (commit 880c8b0)   111.7 ps    49.0 ps     10.000 ns   111.8 ps
whole pfd cell and 5 fF         282.3 ps    112.2 ps    9.958 ns    282.9 ps
bench load (commit 9dd5348)     290.5 ps    115.6 ps    9.957 ns    291.1 ps
loop, transistor run            283 ps      113 ps      9.958 ns    285 ps
==============================  ==========  ==========  ==========  ==========

The figures of both versions are listed below, before (commit 880c8b0) and
after the load (commit 2bfe507), from runs through signoff on the schematic
with wire loads.

======================  ===============  ===============  ===============  ===============================
Figure, before / after  tt_027C_1v80     ss_125C_1v71     ff_n40C_1v89     tt, 5 samples
======================  ===============  ===============  ===============  ===============================
error_ps                1.75 / 1.75      1.75 / 3.75      2.00 / 4.25      1.00 to 3.50 / 3.50 to 8.00
pulse_shift_ps          0.86 / 0.44      0.37 / 0.71      0.02 / 0.18      0.04 to 0.68 / 0.30 to 0.81
delay_ps                5246 / 5256      5606 / 5625      5003 / 4999      4956 to 5371 / 4966 to 5385
ref_duty_pct            50.000 / 49.783  49.995 / 49.792  50.006 / 49.756  49.98 to 50.01 / 49.76 to 49.80
flagged_readings        0 / 0            0 / 0            0 / 0            0 / 0
density_min             0.422 / 0.422    0.438 / 0.437    0.412 / 0.411    0.393 / 0.392
density_max             0.503 / 0.502    0.518 / 0.517    0.492 / 0.492    0.515 / 0.515
gain_error_pct          0.28 / 0.41      -0.29 / 0.43     0.34 / 0.95      -0.68 to 0.37 / -0.03 to 1.17
zero_offset_ps          -0.19 / -0.13    0.49 / 1.50      -0.84 / 0.35     -1.78 to 3.23 / -3.46 to 4.24
zero_discharge_ppm      -119 / 1         -34 / -52        -89 / -31        -145 to 284 / -150 to 212
kick_mv                 46.7 / 47.1      42.7 / 43.1      53.9 / 54.3      39.5 to 51.4 / 39.7 to 51.7
threshold_mv            2.51 / 2.52      2.52 / 2.52      2.52 / 2.52      -2.48 to 7.51 / -2.47 to 7.52
======================  ===============  ===============  ===============  ===============================

The five samples read 3.50, 7.25, 8.00, 5.25 and 5.00 ps, against 3.50,
1.25, 2.75, 1.00 and 3.25 ps before. Sample 3 meets monitor_error_mismatch
with no margin. The reference high time at the pin is 41 to 50 ps shorter
than before, which raises the gain by 0.41 to 0.50 %, about 1.8 ps at
400 ps. gain_error_pct moved up by 0.13 to 0.72 % at the corners and by
about 0.7 % over the samples. The slower fb edge reaches the monitor's input
threshold later, which adds up to 19 ps to delay_ps, and kick_mv rose by
0.4 mV at every corner. The zero reading removes the delay. The remaining
figures moved within the spread that the placement of the time points alone
gives. At tt, with the packet run's largest step set to 190, 200, 210, 250
and 300 ps, the bench's own decks read error_ps 3.50, 1.75, 4.50, 5.00 and
1.50 ps, gain_error_pct 0.88, 0.41, 0.76, 0.96 and 0.26 % and
zero_offset_ps -0.45, -0.13, 0.89, 0.90 and 0.16 ps, so a change of about
3 ps in error_ps or 0.6 % in the gain is not resolved by one run.
threshold_mv is the middle of the staircase step, so it is known to 2.5 mV,
which is all that the readings need. The staircase runs at reltol 1e-4 and
the packet run at reltol 3e-5 with a largest step of 200 ps.

The staircase deck holds ref and fb low and strobes the comparator through
two kit inverters, whose latch edges (63.5 and 31.6 ps) are faster than the
edge cell's in the loop (89 and 67 ps). Driven through a copy of the edge
cell's latch path, the latch took 89.4 and 66.2 ps and the threshold moved
by +25 uV in one swap state and -25 uV in the other (one step of a 25 uV
staircase), while the staircase runs took 38 % more Newton iterations. The
kit inverters are kept. The loop filter on vmid, with hold released, lowers
vmid's ripple from 4.1 to 5.1 mV to 2.8 to 3.8 mV peak to peak (3.4 to
3.8 mV in the loop) and moved error_ps from 1.75 to 3.75 ps and
gain_error_pct from 0.41 to 0.67 %, within the spread above, so the bench
keeps the bias cell alone on vmid. Both were probe runs at tt_027C_1v80 on
the bench's decks (failure note "Monitor benches drove ref and fb without
the detector's load").

monitor_error and monitor_error_mismatch are read on packets taken with both
pulses, and monitor_pulse_shift holds the change of the charge interval
between them. Every other ratio's pulse lies between the two (4 to 7 ring
periods), so a reading at any ratio differs from the readings behind
monitor_error by about pulse_shift_ps. Its limit of 1.7 ps is what the plan's
error budget leaves of the 8 ps row after quantisation, gain and noise
(6.3 ps). Each cycle's delay scatters by 0.5 to 1 ps with the placement of
the time points, so pulse_shift_ps is known to about 0.4 ps. Before the ramp
hold, every cycle at N = 24's pulse charged for 12.26 ns (failure note
"Monitor delay ramp stopped when the feedback pulse fell").

The whole monitor runs as a second bench, timemon_stream
(``benches/timemon.py --stream``), at the three corners. It measures the
threshold once more on a 250 uV staircase in each swap state about 2.5 mV,
where every corner has found the coarse step. Only when a swap state's bits
never change there does it run the coarse staircase and a fine one about
its step. It repeats the packet run and then runs 256 cycles of the
assembled monitor at 150 ps with fb at N = 24's pulse, driven with the
logic's swap and preset timing. Its bit
stream is compared with the packet iteration from the same start state. The
threshold, packet and stream decks of this bench all run at reltol 1e-4 with
a largest step of 400 ps, so that the packets and the stream share one step
control, while the reading bench keeps reltol 3e-5 and 200 ps (failure note
"Monitor stream of 256 cycles does not fit a 30-minute run"). The figures
before (commit 880c8b0) and after the load (commit 2bfe507) are listed below.

=========================  ==============  ==============  ==============
Figure, before / after     tt_027C_1v80    ss_125C_1v71    ff_n40C_1v89
=========================  ==============  ==============  ==============
stream_mismatches          4 / 8           18 / 140        14 / 12
stream_count_divergence    1 / 1           1 / 1           1 / 1
stream_longest_run         2 / 2           2 / 2           2 / 2
interface_errors           0 / 0           0 / 0           0 / 0
strobe_margin_ns           9.52 / 9.54     9.36 / 9.37     9.62 / 9.66
swap_phase_ns              30.74 / 30.80   30.99 / 31.07   30.58 / 30.63
preset_margin_ns           9.66 / 9.67     9.52 / 9.53     9.74 / 9.77
power_uw                   279.3 / 284.8   267.3 / 273.0   303.8 / 309.5
=========================  ==============  ==============  ==============

A first-order modulator's bit positions follow packet differences far below a
microvolt. At 150 ps the density is close to 0.5, so the stream alternates and
places a pair of equal bits about every 36 cycles, and the cycle of each pair
moves with sub-microvolt changes of the packets or the threshold. The packet
model leaves out the charge packet's dependence on the previous bit (about 10
to 30 uV), and at reltol 1e-4 the charge packet of a cycle moves by up to
about 90 uV with the placement of the time points, so a bit-for-bit match
(monitor_stream) is not reached over 256 cycles. At ss_125C_1v71 the stream
and the iteration place one pair of equal bits in different cycles, and the
alternating bits after it then differ one for one, which gives 140
mismatches with the running counts within 1. The running counts of the two
streams (monitor_stream_count) follow the packets themselves and are the
comparison that bears on the reading.

The change of commit 880c8b0 costs CPU time, because N = 24's pulse adds two
switching events to every cycle and the ramp hold adds 23 devices to the
edge cell. Runs of both benches on the cells of commit aa8f3c3 (before) and
of commit 880c8b0 (after) are compared below, each through signoff with one
ngspice thread. The timemon runs were made in pairs side by side, so that
both runs of a pair met the same load on the shared machine. The stream runs
met different loads beside other runs, which moves CPU time by up to about
40 %, so their accepted time points are given as well.

=========================  ===============  ===============  ===============
Run, before / after        tt_027C_1v80     ss_125C_1v71     ff_n40C_1v89
=========================  ===============  ===============  ===============
timemon CPU (s)            44 / 50          44 / 50          50 / 57
timemon packet points      16766 / 18371    16153 / 17530    17222 / 19052
timemon_stream CPU (s)     421 / 427        260 / 379        291 / 426
timemon_stream points      88904 / 98048    89035 / 96916    92302 / 104326
=========================  ===============  ===============  ===============

The tt stream decks of both versions, rerun side by side alone in ngspice,
took 198 and 230 s of transient time with 455 154 and 504 055 Newton
iterations. Both benches therefore cost about 14 to 16 % more than before,
which at the times of the CI run of commit b2291f2 is about 8.6 CPU minutes
of a whole CI run. This change does not take that time out elsewhere. The
five mismatch samples took 50 to 58 s each, beside other runs.

The load on ref and fb costs CPU time as well. It adds 28 devices, and the
slower input edges add about 8 % of Newton iterations to the packet and
stream runs. Two cuts in the same benches take part of it back: the decks
start one reference period after a single preset ramp (first cycle at 45 ns
in place of 85 ns), and the coarse staircase covers +-30 mV in place of
+-60 mV, which still holds every threshold of the corners, samples and
crossings (-2.5 to 7.5 mV) with 22 mV to spare. Runs of commit 880c8b0
(before) and commit 2bfe507 (after) at tt_027C_1v80 were made in pairs side
by side through signoff with one ngspice thread, and are compared below.

=================================  ======================
Run at tt_027C_1v80                Before / after
=================================  ======================
timemon CPU (s)                    55.1 / 61.6
timemon packet run iterations      88 062 / 93 261
timemon staircase iterations       8 833 / 4 621
timemon_stream CPU (s)             337.4 / 377.9
timemon_stream stream iterations   503 824 / 542 851
timemon_stream packet iterations   55 135 / 58 727
=================================  ======================

Both benches still take about 12 % more CPU time than before, which comes
to about 3 CPU minutes of a whole CI run (three corners of each bench and
five samples of timemon). The packet runs of the detector and model benches
take the same decks and grow as well, which was not measured. No further
cut was found that moves no figure beyond its spread (failure note "Monitor
benches drove ref and fb without the detector's load").

A later round (commit 0ce2ee0) looks for the comparator step where every run
has found it before it runs the whole coarse staircase, and holds OpenBLAS
to one thread. The reading bench's staircase then runs four levels in place
of 13, and the stream bench no longer runs its coarse staircase at the three
corners (failure note "Monitor benches take more than their share of the CI
time", section "Divider pulse and detector load"). Runs of commit b0a8042
(before) and commit 0ce2ee0 (after) through signoff on the schematic, one at
a time on a machine shared with other runs, are compared below. CPU times
are those that the bench prints.

=================================  ===============  ===============  ===============
Run, before / after                tt_027C_1v80     ss_125C_1v71     ff_n40C_1v89
=================================  ===============  ===============  ===============
timemon error_ps                   1.75 / 1.75      3.75 / 3.75      4.25 / 4.25
timemon threshold_mv               2.5222 / 2.5274  2.5204 / 2.5184  2.5246 / 2.5219
timemon staircase iterations       4 621 / 1 515    4 540 / 1 435    5 210 / 2 015
timemon CPU (s)                    54 / 54          53 / 51, 53      55 / 57
timemon_stream stream_mismatches   8 / 8            140 / 140        12 / 12
timemon_stream count divergence    1 / 1            1 / 1            1 / 1
timemon_stream CPU (s)             326 / 340        323 / 325        371 / 370
=================================  ===============  ===============  ===============

Every other figure of both benches is the same as before, and the packet and
stream runs took the same Newton iterations. Identical packet runs took up
to 6 % more CPU time in one run than in another, which is more than this
round takes out (about 1.6 CPU s a reading run and 4.6 CPU s a stream run,
from the removed and shortened decks timed alone). The five samples, run at
tt two at a time on commit 0ce2ee0, read error_ps of 3.50, 7.25, 8.00, 5.25
and 5.00 ps as in the CI run of commit b649da9, whose benches and cells are
the same. Their threshold_mv moved by up to 4.1 uV, and gain_error_pct of
samples 1 and 3 moved by 0.005 and 0.008 %. The round takes about 0.44 of
the 4.8 CPU minutes that the divider's pulse and the detector load added to
a whole CI run.

7. Crossings
------------

The timemon bench was run once at the two crossings of temperature and
supply that the specification's ranges allow, with signoff's --at options on
the sign-off corners' devices and passives (schematic with wire loads),
before the load (commit 880c8b0) and after it (commit 2bfe507). The stream
bench was not run at the crossings. The results are listed below.

=========================  ==============  ==============
Figure, before / after     ss_n40C_1v71    ff_125C_1v71
=========================  ==============  ==============
error_ps                   4.50 / 3.25     1.25 / 4.50
pulse_shift_ps             0.13 / 0.17     0.18 / 0.12
delay_ps                   5880 / 5916     5128 / 5128
flagged_readings           0 / 0           0 / 0
density_min                0.463 / 0.464   0.418 / 0.417
density_max                0.542 / 0.545   0.498 / 0.498
gain_error_pct             -0.53 / 0.82    0.17 / 1.04
zero_offset_ps             3.10 / 1.09     -0.50 / -0.30
zero_discharge_ppm         93 / 216        16 / -50
kick_mv                    28.5 / 28.9     74.1 / 74.6
threshold_mv               -2.43 / -2.43   2.50 / 2.50
=========================  ==============  ==============

Every monitor row of the timemon bench holds at both crossings. The largest
error after the load is 4.50 ps at ff_125C_1v71, which also has the larger
gain error. At ss_n40C_1v71 the slow, cold kit inverter leaves the shortest
reference high time of any run, 49.576 % at the pin against 49.754 % at
ff_125C_1v71 (ref_duty_pct, not recorded before the load). The
tt corners with res and cap high and with res and cap low, which earlier
runs reached through a private configuration, were not run on the present
cells. Before the delay was referred to the reference high time, the bench
stopped at three of the four crossings and read a density of 0.724 at the
fourth (failure note "Monitor delay followed the bias current and the
capacitor corner").

8. Reference duty cycle and supply
----------------------------------

The gain follows the reference high time (section 1). A discharge over one
whole reference period would take the duty cycle out of the gain, but it does
not fit the monitor's cycle. At the same current it halves the density to
about 0.25, below the 0.3 that the run flag and the stream checks rely on.
Keeping the density would need a delay of about 10 ns, which ends after the
comparator's strobe at 10 ns, or a discharge current half the charge current,
whose ratio the swap no longer cancels because it lies far from 1. A 20 ns
discharge would also cover the swap window (30 to 40 ns) and meet the next
cycle's charge, and the reading logic's slot of two reference periods would
have to grow. The gain is therefore left to the span reading of the plan's
later modes (the plan, section 5), which calibrates it against one output
period and removes the duty cycle with every other gain term. Until then the
datasheet states the reference duty cycle that the figures assume (a 50 %
source through the chip's reference buffer, 49.58 to 49.80 % at the
monitor's pin) and the cost of a departure from it (section 1). With the
largest nominal error of sections 6 and 7 (4.50 ps at ff_125C_1v71), the
8 ps row holds for a source duty cycle within about 50 +- 0.4 %. The worst
mismatch sample (8.00 ps at tt_027C_1v80) leaves no room for any departure.

Both ramps of the delay start from dvdd. Every bench feeds dvdd from an ideal
source, and so does the loop bench's transistor run, so no run shows what
dvdd does between 20 and 40 ns of a cycle. On the chip dvdd carries the
switching of the divider, the detector and the logic on every reference
edge. Because both ramps now leave dvdd on the same edge, a change of dvdd
between them no longer moves the delay. In a 14-cycle stream probe at 150 ps
(tt_027C_1v80, schematic), a 1 mV step of dvdd over the delay ramp's former
release moved the delay by 11.8 ps on the cells of commit aa8f3c3 and by
-0.14 ps on the present cells, within the probe's scatter of about 0.5 ps
(failure note "Monitor delay followed the supply between the two ramp
releases"). What dvdd does during the few nanoseconds of the ramp
still enters through the gate delays and the comparator, as in any timing
path, and the zero reading removes the part that repeats in every cycle.

9. Packet method for other benches
----------------------------------

Other benches measure the monitor's packets in their own runs and read
intervals through the logic with the functions of benches/timemon.py listed
below. env is an Environment(header, netlist, folder, vdd), built by
environment() from the signoff variables or by the calling bench, whose
netlist must hold tmon_edge, tmon_pump, tmon_comp and bias.

============================================  ====================================================
Function                                      Result
============================================  ====================================================
measure_packets(env, fine=True, extra="",     Packets(model, v_start, residual, vmid, delay_ps,
options=TRAN_OPTIONS, step=MAX_STEP,          pulse_shift_ps, ref_duty) at the run's corner and
threshold_options=None, levels=COARSE_MV,     on the given step control, vmid at the operating
likely=False)                                 point; the staircases take threshold_options when
                                              given, and likely looks for the step at NEAR_MV
                                              (or LIKELY_MV when fine) before levels
feedback_high(ratio)                          high time of the divider's feedback pulse at N, in s
                                              (FEEDBACK_HIGH for N = 24, LONG_HIGH for N = 15)
pwl_clock(rises, high, vdd)                   PWL clock with 100 ps edges, one high time for
                                              every pulse or one for each rising edge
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

The packet and stream decks load ref and fb with the detector's input gates
and 5 fF of wire each (input_loads), placed after the monitor so that the
monitor's mismatch draws stay as they were. A deck that places the detector
itself on ref and fb, as the detector bench's pump balance does, builds on
preamble() and MONITOR, which carry no load.

The packet run drives fb with the divider's own pulse, N = 24's on most
cycles and N = 15's on three normal cycles of each swap state. A bench that
takes fb in its own decks drives it with feedback_high of the ratio it runs,
through the same source and kit inverters as preamble() gives.

10. Build
---------

The Verilator harness is built by tb/tmon/build.sh, which takes the output
folder as its argument (default build/tmon). The Python function
model.tmon.reading builds the harness on demand in a temporary folder, unless
OLOMARK_TMON_HARNESS names a harness that has already been built. The
timemon and detector benches take the harness of build/tmon when it is no
older than its sources, because a build costs about 38 CPU s a run.
