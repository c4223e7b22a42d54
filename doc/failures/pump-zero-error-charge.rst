.. ===========================================================================
.. pump-zero-error-charge.rst      Pump charge at zero error and after a pulse
.. ===========================================================================

Pump charge at zero error and after a long pulse
================================================

The pump of commit aa8f3c3 delivered charge at zero phase error that depended
on vctrl and on the code, and after a long one-sided pulse it returned part
of that pulse in the next cycle (the design review, section 5, T1 and T2).
Both come from the dummy branch. The dummy buffer was a five-transistor OTA
with a 20 uA tail, the steering nodes psrc and nsink carried the drain
junctions of every array bit, and the dummy node sat away from vctrl by up to
54 mV.

1. Cause
--------

At every reference edge both steering nodes move from the dummy to vctrl and
back, so each cycle moves (C_psrc + C_nsink) times the dummy's distance from
vctrl into the filter. With every bit on the steering nodes that
capacitance is large, and the buffer's offset followed vctrl because its lvt
pair's tail left saturation below about 0.6 V. After a 10 ns one-sided pulse
the other branch's full current had to come from the buffer, which could
supply only its 20 uA tail, so the dummy collapsed towards a rail and took
several cycles to return.

2. Fix
------

The cell now has the following changes. The buffer's own figures come from
probes of the buffer alone on the cell's bias, with 0.5 pF of load, at the
three sign-off corners and at the six crossings (cell of commit ed874fc,
schematic).

* Every mirror device is the lower half of a self-cascode whose upper device
  has 4x its W/L (failure note on the pump match lost at fast, hot and low
  supply).
* The code switches sit on the drain side of each bit and feed one shared
  cascode per array (nlvt 48/0.3 and plvt 192/0.35), so the bits' drains
  never load psrc or nsink and an idle bit loads nothing.
* The dummy buffer is a rail-to-rail follower. Complementary lvt input pairs
  fold into a summing stage that drives a class-AB output through a
  translinear control, with a replica of that control in the other branch.
  Its least loop gain over 0.35 V to vdd - 0.35 V is 47.7 dB
  (ff_125C_1v71) and at least 51.4 dB at the others, read by breaking its
  loop at 1 kHz. It sources at least 165 uA and sinks at least 210 uA with
  its output held 20 mV from its input over the same range. Its least phase
  margin is 38 degrees (tt with low capacitors) to 47 degrees, and it idles
  at about 30 uA in its output.
* The dummy capacitor is 0.25 pF instead of 1 pF, and the Miller capacitors
  are 8 um a side.

3. Attempts
-----------

Each attempt was run on a private copy of the cell in probe decks under the
pump's run folder (schematic, 100 ps time step). The zero-error charge is
the third cycle of the detector, pump and filter with ref and fb in phase at
code 9, tt_027C_1v80. The memory is the charge of the zero-error cycle after
a cycle with the feedback edge 10 ns late, from 0.45 V at code 9, as a share
of that pulse's charge, at tt_027C_1v80 and at ff_125C_1v71 ("ff hot"). The
table lists each attempt with its figures.

==================================================  ===================  =============  =========
Attempt                                             Zero-error charge    Memory         Result
                                                    at 0.45/0.9/1.35 V
==================================================  ===================  =============  =========
Self-cascodes, drain-side switches, folded-cascode  -2.2/-1.2/-2.7 fC    5.5 % (tt)     not kept
class-AB buffer, 1 pF on the dummy
As above with shared cascodes on the arrays         -0.4/-0.2/-1.5 fC    3.6 % (tt)     not kept
Buffer without cascodes, 1 pF, Miller 12 um         not run              4.1 % (tt),    not kept
                                                                         5.6 % (ff hot)
As above with no dummy capacitor, Miller 8 um       +1.5/-0.2/-1.8 fC    2.9 % (tt),    not kept
                                                                         4.0 % (ff hot)
0.25 pF on the dummy, Miller 8 um                   section 4            3.0 % (tt),    kept
                                                                         4.0 % (ff hot)
==================================================  ===================  =============  =========

In the first attempt the upper self-cascode devices (852 um of pfet at code
9) loaded psrc and nsink through the switches, and the dummy was still
65 mV from vctrl at the next edge. The folded-cascode buffer of the second
attempt gave the best offset (under 1 mV), but with it a cold operating
point of the cell mostly took 350 to 1260 Newton iterations with gmin
stepping, against 280 to 830 without the cascodes (27 states of code,
vctrl and steering at tt_027C_1v80, ss_n40C_1v71 and ff_125C_1v71), and
every DC point of the benches pays that (failure note on the pump bench's DC
points). Without the cascodes the summing stage could not pull the pfet
output's gate low at the lower input range, so the pfet pair's tail is
18 uA. With 1 pF on the dummy the buffer recovered too slowly after the
pulse at fast and hot, and with no capacitor the dummy moved by 28 mV in
the reset overlap, which widened the zero-error charge to 3.3 fC across the
window.

4. Results
----------

The design review's cases were run again with the kept cell and with the
cell of commit aa8f3c3, on the header and cells that signoff wrote into the
pump bench's run folders of commit ed874fc (tt_027C_1v80 and ff_125C_1v71,
schematic). Each probe drives the detector from ref and fb in phase through
kit inverters, with fb high for 3.33 ns, into the pump and the filter, from
vctrl preset as given, with a 20 ps time step. The charge is the third
cycle's and the dummy's distance is taken at its start. The table gives
the zero-error charge and, in brackets, the dummy's distance from vctrl.

==============================  ======================  ======================
Case                            Cell of aa8f3c3         Kept cell
==============================  ======================  ======================
tt, code 9, vctrl 0.45 V        +18.5 fC (53.4 mV)      -0.66 fC (-4.2 mV)
tt, code 9, vctrl 0.9 V         -0.08 fC (9.5 mV)       -0.42 fC (-2.6 mV)
tt, code 9, vctrl 1.35 V        -4.99 fC (-8.1 mV)      -1.88 fC (-2.4 mV)
ff hot, code 3, vctrl 0.45 V    +12.5 fC (35.4 mV)      -0.80 fC (-7.0 mV)
ff hot, code 3, vctrl 0.855 V   +3.45 fC (15.7 mV)      -0.03 fC (-4.7 mV)
ff hot, code 3, vctrl 1.26 V    +0.05 fC (2.5 mV)       -0.82 fC (-4.2 mV)
==============================  ======================  ======================

At code 9 (91 uA) the kept cell's charge spans 1.46 fC across the window,
about 16 ps of static error. At code 3 at fast and hot (32 uA) it spans
0.79 fC, about 25 ps, which alone uses what the plan allows the held static
error across the window after trim (the plan, section 3). About half of it
is the buffer's offset, which moves from -7.0 to -4.2 mV across the window
there, on an estimated 0.15 pF of steering nodes. The rest was not traced.

The same probes with the feedback edge 10 ns late in the second cycle give
the pulse and the next cycle's charge below, with the dummy's distance from
vctrl at the next edge.

=======================  ==============================  ==============================
Case, from 0.45 V        Cell of aa8f3c3                 Kept cell
=======================  ==============================  ==============================
tt, code 9               574 fC, then -48.3 fC (8.4 %),  857 fC, then 25.1 fC (2.9 %),
                         dummy -233 mV                   dummy 74 mV
ff hot, code 3           220 fC, then 8.8 fC (4.0 %),    305 fC, then 9.5 fC (3.1 %),
                         dummy -6 mV                     dummy 12 mV
tt, code 3               not run                         295 fC, then 8.7 fC (2.9 %)
tt, code 15              not run                         1330 fC, then 43.4 fC (3.3 %)
=======================  ==============================  ==============================

During the pulse the dummy no longer collapses. It lags the rising vctrl by
up to 0.32 V at tt and code 9 (0.92 V with the old cell), because the filter
lifts vctrl by about 70 mV/ns and the buffer's closed loop takes a few ns.
With an ideal buffer in the same probe the next cycle still carries 16 fC,
which is the pump's own capacitance on vctrl following the filter. The
review's 702 fC and -159 fC came from a different stimulus timing and were
not reproduced.

The pump bench now reads the memory at code 9 from 0.45 V at every corner
(row pump_memory). At the three sign-off corners and the six crossings it is
2.3 to 4.3 %, the largest at sf_027C_1v80 (pump bench, commit ed874fc,
schematic, crossing section of the crossings document). The detector, model
and loop benches were not run with the new cell.
