.. ===========================================================================
.. monitor_reading.rst      Time-monitor reading logic
.. ===========================================================================

Time-monitor reading
====================

1. Design
---------

The time monitor is a first-order delta-sigma modulator that delivers one bit
every 40 ns cycle. Its bit density is (5 ns + interval) / 10 ns, where the
interval is t_fb - t_ref. A measurement consists of a zero reading, in which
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
sum, which removes the 5 ns delay and the pump offset.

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
is taken on the sampled rising edge of strobe. The monitor must hold strobe high
at exactly one rising clock edge of each 40 ns cycle, and stream_bit must be
valid at that edge. The strobe is expected at the edge in the middle of the
monitor cycle (20 ns after the cycle opens), after the comparator has been
latched. The swap is then raised about 20 ns before the cycle that must be the
first swapped one.

The outputs zero, swap and preset change after a rising clock edge, at an
arbitrary point of the monitor cycle. The monitor must retime them to its next
cycle boundary, because a swap or preset during a charge or discharge interval
corrupts that cycle's packet. Note that a swap applied one cycle late changes
the reading very little, because the window weight at the swap is zero or one.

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
never produces four equal bits in a row. The 5 ns delay holds the density
between 0.3 and 0.7 at every corner over +-400 ps, so a healthy stream never
sets the run flag, while a random stream or a stuck comparator sets it. The run
count restarts at the swap because the comparator offset changes sides of the
threshold there. The zero flag is set when ``|S0 - 2^20| > 419430`` (20 % of full count).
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
5 ns delay set to 3.4 ns and 6.6 ns (density 0.3 to 0.7 over +-400 ps) and a
pump ratio of 0.95 or 1.05, no run flag is raised once the start state lies in
the modulator's settled range.

The logic was checked against the Python reference (model/tmon.py,
reading_reference) bit for bit through Verilator on ideal, random, stuck and
strobe-missing streams (tests/test_tmon.py). Synthesis in Yosys gives 74
flip-flops and 1154 generic cells before mapping.

7. Build
--------

The Verilator harness is built by tb/tmon/build.sh, which takes the output
folder as its argument (default build/tmon). The Python function
model.tmon.reading builds the harness on demand in a temporary folder, unless
OLOMARK_TMON_HARNESS names a harness that has already been built.
