.. ===========================================================================
.. detector-run-time.rst      Detector testbench over its CPU share
.. ===========================================================================

Detector testbench took more than its CPU share
===============================================

The detector testbench took 282, 336 and 386 CPU s at tt, ss and ff and 210
to 314 s a mismatch sample in the last whole CI run, about 38 CPU minutes
with its samples. In a run at tt_027C_1v80 (schematic, shared machine at a
load average of about eight) the monitor's packet run took 162 s of wall
time, the first pump-balance run with its deck's operating point 79 s, the
lock run 70 s, the eight ring runs 51 s and the threshold staircase 28 s, of
397 s in all.

The trials below were made at tt_027C_1v80 on the schematic. Each pair of
CPU times was measured side by side under the same load. The pump-balance
pairs replay the bench's own first pump run from its log with ``rusage all``.

=====================================  =============  ==============================  ========
Trial                                  CPU (s)        Figures                         Kept
=====================================  =============  ==============================  ========
pump deck parsed once, not reset       136 to 115     charges the same to 0.01 aC     yes
bypass 1 in the pump deck              139 to 121     zero of code 0 from -12.75      no
                                                      to -12.97 ps, charge at 0 ps
                                                      up by 0.039 fC
packets at reltol 1e-4, 400 ps         396 to 329     tt: codes and spe figures the   no
(whole testbench)                                     same, reading at code 0 from
                                                      -10.75 to -10.50 ps; sample 3:
                                                      reading -39.50 for -33.75 ps,
                                                      after trim +6.57 ps
=====================================  =============  ==============================  ========

The pump deck was loaded with vctrl's initial value at mid-supply and then
set to the lock voltage with alterparam and reset, and reset expands the
deck's 6127 equations a second time. The deck is now written with the lock
voltage, and a mismatch sample takes vmid from the operating point of its
packet run, which comes first. Bypass was not kept because the pump balance
is sensitive to the tolerances (failure note "Pump balance ran at the
default tolerance") and its effect at the other corners was not measured.

The packets on the stream bench's step control were run as the whole
testbench at tt_027C_1v80 and on mismatch samples 1 to 4. Offline on the
recorded packet runs of both settings at the corners, the readings near zero
moved by 0.25 to 2.0 ps. Under mismatch they moved further: sample 3 read
-39.50 ps for a static error of -33.75 ps (-32.75 ps with the reading bench's
packets), the trim went to code -10 instead of -8, and the error after trim
was +6.57 ps where it had been -1.94 ps. Sample 2 read 3.43 ps off against
1.93 ps. The readings that the trim acts on would then be less accurate
than the reading bench shows for the same samples (at most 3.75 ps), so the
testbench keeps the reading bench's step control for its packets.

A third round of trials was made on the schematic at pump code 7, before the
testbench moved to code 9. Its figures name the corner or sample of each
run. The time points are those written by each simulation, which do not move
with the load on the machine. The CPU times of whole runs were taken at load
averages of five to nine and move by up to half again with the load.

============================================  =================  ================================  ========
Trial                                         Time points        Figures                           Kept
============================================  =================  ================================  ========
threshold staircase of 7 levels at 20 mV      2897 to 834        threshold +2.5 to +10.0 mV at     yes
in place of 25 levels at 5 mV                 (25.8 to 8.5 s)    tt; of the readings the trim
                                                                 used, one moved by 0.25 ps (tt,
                                                                 ff, samples 4 and 5); a shift of
                                                                 15 mV moves no reading by more
                                                                 than 0.25 ps (tt, samples 1, 4)
threshold from the packet run's own           none               brackets 4 to 57 mV wide (tt,     no
decisions, no staircase (offline)                                samples 1 to 5)
packet grid of -80, 0 and +80 ps in place     16766 to 16143     readings from -70 to +70 ps       no
of -400, 0 and +400 ps, same 26 cycles        (166 to 144 s)     moved by -1.25 to +0.50 ps (tt)
lock run of four cycles, the last two read,   1370 to 1076       see the table below               yes
in place of five                              (72 to 52 s)
pump balance in one transient that pauses     1518 to 1571       see the table below               yes
to read, widened offsets after one settling   (tt, no widening)
cycle in place of a second run from enable
pump reads at reltol 1e-5                     4316 to 10448      charge scatter 0.10 to 0.007 fC   no
(15 cycles at a fixed offset, sample 5)       (229 to 405 s)     (failure note on the settling
                                                                 check)
============================================  =================  ================================  ========

The packet grid was not kept, because it saved under 4 % of the packet run's
points and moved the readings away from the model that the reading
testbench holds against the transistor reading. A threshold taken from the
packet run alone was too coarse to use, although the readings hardly depend
on it. The mismatch samples already run only what their row needs, and no
further step could be left out of them: the reading at code 0 needs the
static error at code 0, and that needs the balance about its own zero.

The kept changes together moved the figures as below (code 7, old to new).
The tt run and sample 4 were run side by side with the old testbench, the
others beside other runs of the same size. At ff the widened offsets were not
needed, and that run was made before unplanned feedback edges were moved far
early (section below), which changes only its time steps.

======================  ================  ================  ================  ================
Figure                  tt_027C_1v80      ff_n40C_1v89      sample 4          sample 5
======================  ================  ================  ================  ================
spe_before_ps           -12.76 to -12.77  5.08 to 4.91      -63.95 to -63.27  24.75, unchanged
reading_before_ps       -10.75            6.00 to 5.75      -63.00 to -62.25  24.50
trim_code               -3                1                 -15               6
spe_after_ps            -2.57 to -2.39    -0.22 to -0.47    -2.04             -1.29 to -1.30
ripple_uv               286.1 to 281.6    151.1 to 155.7
spur_dbc                -59.33 to -59.46  -58.84 to -58.59
balance points          1518 to 1571      1588 to 1633      2861 to 3033      2941 to 2492
balance CPU s           72 to 77          90 to 69          107 to 108        167 to 109
run CPU s               340 to 310        471 to 287        226 to 216        372 to 253
======================  ================  ================  ================  ================

Read again on the same packet runs with the old and the new threshold, tt,
ff and sample 5 gave the same readings at every interval the trim used, and
sample 4 the same but for its reading at code -16 (2.75 to 2.50 ps), which
did not change the trimmed code. Every other move is within the scatter of
the pump deck at reltol 1e-4, which moves a single cycle's charge by up to
about 0.07 fC (1 ps at code 9) and the edge times at the nets by up to 1 ps
whenever the time steps change. At ff the code-0 reading
fell by one step of 0.25 ps and the trim went straight to code 1, which it
had reached from code 2 before. In sample 4 the widened offset (-77 ps, a
step of 97 ps from the last offset) needed all three extra cycles before two
agreed within 0.1 fC, where the old testbench read it on the third cycle
after enable, so the balance saved nothing there and its zero moved by
0.7 ps.

The paused run saves the operating point, the cycle before enable and one
settling cycle of every widened balance, and costs about 25 points a pause.
Side by side the whole testbench took 9 % less CPU time at tt and 4 % less in
sample 4, and sample 5, whose widened offset lay close to the last one, took
a third less. That is far from the 20 minutes for the three corners and five
samples, about 2.5 minutes a run, that the testbench would need for the
group to meet its ceiling. The packet run, about 130 s of every run, stays
the largest step. At code 9 the three corners and five samples took
1722 CPU s (28.7 minutes) through signoff, two runs at a time beside other
members' runs. The CI run of commit db590ec gave 42.9 minutes with eight runs
side by side, so those two figures do not measure the saving.

ngspice keeps the next breakpoint of a source's old waveform when the source
is altered during a paused transient, and steps over a new edge that comes
before it (a three-component test deck showed the step from 42.9 to 44.1 ns
straight over an edge at 43 ns). In the first runs of the paused balance the
feedback edges not yet planned sat at the last offset, and a widened offset
earlier than it was missed: in sample 4 the pump current swung by 12 uA from
one time step to the next for 10 ns and the cycle's charge came out as
-67 fC. The unplanned edges now sit 2 ns early, ahead of any edge that may
replace them.

A fourth round came with the window grid, which reads nine more points in
the paused balance runs at the corners (detector testbench document,
section 7). The CPU times below were measured with signoff sim at each
corner, two runs side by side on an 8-core machine at a load of three to
five, on the schematic.

==================================  ==============  ==============  ==============
Run                                 tt_027C_1v80    ss_125C_1v71    ff_n40C_1v89
==================================  ==============  ==============  ==============
Before the grid, commit aa8f3c3     200 s           172 s           247 s
Grid, no bypass (pump runs)         365 s (304)     390 s (332)     421 s (355)
Grid, bypass=1 (pump runs)          277 s (217)     not run         348 s (281)
Grid at commit 83ef67a (pump runs)  288 s (220)     274 s (212)     332 s (255)
==================================  ==============  ==============  ==============

The runs without bypass at tt and ff re-read a point only when its zero lay
more than 20 ps beyond its curve's offsets. The grid's cost lies in its live
cycles, about 55 a corner over three runs at about 280 time points a cycle,
against about ten before (the balance and a separate lock run of four
cycles). The trials below were made to cut it.

=========================================  ==================================  ========
Trial                                      Figures                             Kept
=========================================  ==================================  ========
lock run folded into the balance run as    one operating point and two         yes
its lock point                             cycles saved a corner
bypass=1 in the pump deck                  pump runs 29 % shorter at tt and    yes
                                           21 % at ff; static errors at trim
                                           code 0 moved by 0.11 to 0.66 ps,
                                           trimmed codes by one at the edge
                                           of a step
quiet cycles for each move in place of     about 20 points a quiet cycle       yes
live settling cycles                       against 280 a live cycle
third read at far points                   moved those points by 4 %           no
                                           (-385 against -369 ps at tt)
no re-read of a zero up to 20 ps beyond    moved code 15 at vmid from          no
the curve's offsets                        -8.16 to -13.06 ps at tt
=========================================  ==================================  ========

With the kept changes the three corners take 86 to 102 s more than before
the grid. The cut found in the testbench, the folded lock run and bypass,
takes 70 to 90 s a corner off a grid that would otherwise cost 165 to
218 s, so the new points are not fully paid for.

A fifth round followed the grid at pump codes 3 and 15. In the CI runs of
commits 0306b29 and b649da9 the testbench took 89, 82 and 114 s and then 241,
243 and 299 s at tt, ss and ff, and 10.9 and then 20.1 minutes with the five
samples, each run timed from the first to the last file of its folder. The
aim was to take at least 5 of the 9.2 added minutes out again, with every
code, window point, row, sample and check kept.

The CPU time of each ngspice command was read from the process of its session
in a run of commit b0a8042 at tt_027C_1v80 (schematic), outside signoff on
the deck, models and start-up file of its run. It is split below.

======================================  =========  ==================================
Step                                    CPU (s)    Work
======================================  =========  ==================================
Pump cycles after the first part        104.5      34 live cycles
First part of each pump run             37.0       three operating points and the
                                                   first four edges of each run
Moves of the window grid                12.2       nine holds of 16 quiet cycles,
                                                   three of six
Idle operating points                   7.5        six, 0.8 s at codes 9 and 15,
                                                   2.0 s at code 3
Parses of the pump deck                 7.0        start, pump and idle sessions
Start operating point                   0.8
Ring runs                               17.6       eight transients of 14 ns and
                                                   the operating point
Packet runs                             52         threshold staircase and packets
======================================  =========  ==================================

A live cycle takes about 300 time points at about 10 ms each, over 6434
equations, so the 46 reference edges of the three pump runs (15691 points)
hold most of the pump's 170 s. About 100 of each cycle's points follow the
falling reference edge for 1.6 ns at steps of about 15 ps, and about 110
follow the rising reference and feedback edges. A quiet cycle takes 10
points.

The trials are listed below. The probes ran the pump deck that the CI run of
commit b649da9 wrote at tt_027C_1v80, with the testbench's own session and
pump code, for the cycles named. The whole runs were made at tt_027C_1v80 on
the schematic, beside another member's runs at a load of two to three, so
their CPU times move by about 5 %. The time points do not. The first trials
ran through signoff sim, and the quiet first cycle ran outside it on a copy
of the testbench with that change, on the deck, models and start-up file of
the run before.

==========================================  ======================================  ========
Trial                                       Figures, CPU and time points            Kept
==========================================  ======================================  ========
Idle current at trim code 0 taken from      the same currents to 11 digits, every   yes
the first point of the code's own pump      figure unchanged at the three corners
run, which starts from the same             and in samples 1 and 2; three idle
operating point                             points fewer (3.7 s at tt)
Band search aimed by interpolation          the same band and ring figures at the   yes
between the bands read on either side       three corners; six ring runs for
                                            eight (18 to 13 s at tt, 15 to 12 s
                                            at ss, 21 to 16 s at ff)
First balance offset read once the first    spe_before_ps 4.32 to 4.24 ps, code 3   no
two cycles after enable agree, three        at trim code 0 -32.96 to -30.47 ps,
edges in place of four (commit 79d0393)     code 3 at 0.45 V +28.25 to +24.32 ps;
                                            pump 181 s against 164 s, 15958 points
                                            against 15691
No edge before enable, the first cycle      spe_before_ps 4.32 to 3.49 ps, gain     no
of each run quiet                           81.95 to 78.71 uA, code 9 at 0.45 V
                                            -2.08 to -3.17 ps, code 3 at 0.45 V
                                            +28.25 to +24.76 ps; 14891 points,
                                            pump 161 s against 164 s
Gear integration (probe, code 9, twelve     charges up to 0.31 fC higher; 46.9 s    no
cycles)                                     and 5084 points against 35.6 s and
                                            3491
Trapezoidal damping xmu=0.4 (same probe)    charges moved by up to 0.18 fC;         no
                                            35.1 s and 3438 points
Largest step 5 ns in place of 2 ns          charges moved by up to 0.07 fC;         no
(probe, code 3, eight live and eight        29.0 s and 2681 points against 29.1 s
quiet cycles)                               and 2724
Monitor left out of the pump deck (probe,   charges moved by up to 0.11 fC;         no
code 9, twelve cycles)                      21.9 s and 3324 points against 35.6 s
                                            and 3491
==========================================  ======================================  ========

The two kept changes leave every figure as it was, bit for bit, because the
pump runs are simulated exactly as before. They take about 8 s off a corner
and 0.8 s off a mismatch sample, about 0.5 minutes over the eight CI runs.

Reading the first offset on its second cycle saves a cycle only where the
first cycle after enable agrees with the second. It did at code 9 at tt, but
the moved charge at -20 ps moved the second offset of pump code 3, which is
aimed from code 9's curve, and that code's error then moved by 2.5 ps and one
of its far window points by 3.9 ps. The run read 47 live edges against 46,
because the lock point and code 3's second offset took three cycles more. The
quiet first cycle saved about 180 points a run in the probe. It moved the
charges of the first cycles by up to 0.06 fC and, through them, the figures
of every code. Both moves are the size of the charge scatter of reltol 1e-4
(0.07 fC a cycle, which is 1 ps at code 9 and about 3 ps at code 3), but they
are larger than the 1 ps that the testbench's figures are held to, and the
cycles they save are lost again whenever a settling check happens to need one
more. Neither change was kept. No integration or step setting took points out
without moving the charges, and the largest step does not limit the quiet
cycles, whose cost lies in the filter's move.

The monitor, held in preset as the load on ref and fb, takes about 40 % of
each time point, because its own equations are solved at every step. It was
left out only to measure that share. It stays, because it loads ref and fb as
in the top level, and because a mismatch sample draws the loop blocks after
the monitor's devices, in the order of the monitor's own packet decks.

The cut is far short of the 9.2 minutes that the window grid and the three
codes added. The remaining live cycles are the four edges that start each
run, whose change moved the figures, and the
cycles that the settling checks read at the balance points, the lock point
and the window points, two a point and two more for a second read beyond the
curve. The operating points at pump code 3 need dynamic gmin stepping from
code 9's nodesets (2.0 s against 0.8 s). The three parses of the pump deck
stay, because an operating point cannot be taken while a run is paused and
the nodesets can only be read with the deck.
