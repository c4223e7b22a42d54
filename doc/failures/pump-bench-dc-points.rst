.. ===========================================================================
.. pump-bench-dc-points.rst      Pump bench DC points solved from scratch
.. ===========================================================================

Pump bench DC points solved from scratch
========================================

The first pump bench with the new cell and the detector cell took 522 CPU
seconds at tt_027C_1v80 against 14 to 18 seconds for the bench of commit
aa8f3c3 (signoff sim, schematic, a version of the bench that was not
committed). It swept the match at nine levels, the trim over all 128 codes
and the new buffer's gain and drive, each as a DC sweep.

1. Cause
--------

Signoff reads the kit in HSPICE compatibility (ngbehavior hsa). In that mode
every point of a DC sweep of the new cell ended in gmin stepping, at 300 to
800 Newton iterations a point, where the cell of commit aa8f3c3 often solved
a point in about 30. A sweep of the first, folded-cascode buffer alone over
33 points took 22088 iterations in that mode and 1813 in standard
compatibility, where only the first point needed gmin stepping. The detector cell (511 MOSFETs), which
the memory run needs, triples the cost of each iteration for every analysis
of the deck.

The cold operating point of the whole cell fails its plain Newton attempt in
most states even without the buffer's cascodes, and so did the cell of
commit aa8f3c3 at ss_n40C_1v71 and in its idle states at tt_027C_1v80 (27
states of code, vctrl and steering each, schematic).

2. Attempts
-----------

The table lists what was tried on the bench, with its figures at
tt_027C_1v80 (schematic).

==================================================  ==============================  =========
Attempt                                             Figure                          Result
==================================================  ==============================  =========
One transient of steps for the vctrl levels, the    36 to 48 CPU s, trim code 0 at  not kept
codes and the trim words, read at each step's end   16.9 nA against -0.80 nA by DC,
                                                    match at code 15 2.73 % against
                                                    0.80 %
Nodesets on the buffer's nodes                      no fewer iterations unless the  not kept
                                                    tails and the output were set
                                                    within mV of the solution
Options gmin 1e-10, rshunt 1e10 and 1e12, bypass,   equal or more iterations        not kept
gminfactor 3, 30 and 100, source stepping first,
pseudo-transient alone
Few DC points with KLU                              22.6 CPU s                      kept
Plain Newton attempt skipped (noopiter)             13.6 against 19.0 CPU s for the kept
                                                    same deck run alone
==================================================  ==============================  =========

The transient failed because the mirror gates carry tens of pF (an
estimated 37 pF on pdiode) behind a few uA, so after a change of code or of vctrl's range
they settle over microseconds. The kept bench reads the following DC points.

* At codes 9, 3 and 15, the up current alone at mid-window, and the
  difference of up and down with both switches on vctrl at five levels.
  Both branches are cascoded, so neither current depends on where the other
  is steered. On one cell this gave the match to within 0.006 % of Icp and
  its change to within 0.014 % of separate up and down sweeps.
* The trim at code 0, each bit alone, word 64 and word 127. Every other code
  is the sum of its bits, because the units are steered between vctrl and
  the buffered dummy. The unit, the code-0 current and every bit weight
  agreed to 6e-6 units with a DC sweep of all 128 codes on a copy that
  differs only in the buffer.
  Word 127 against the sum of its bits is the row trim_sum, at most
  0.05 units, so a DAC whose bits stop adding fails the bench.

3. Results
----------

The table gives the pump bench's CPU time before and after, with each pair
run back to back, one run at a time, on a host with three to four other
runs (signoff sim -j 1 --samples 0, schematic, commit aa8f3c3 against
commit ed874fc).

================  ==================  ==================
Corner            Commit aa8f3c3      Commit ed874fc
================  ==================  ==================
tt_027C_1v80      13.6 and 14.3 s     16.0 and 19.4 s
ss_125C_1v71      8.7 s               16.1 s
ff_n40C_1v89      15.3 s              22.8 s
================  ==================  ==================

The bench is therefore 2 to 7.5 s a corner dearer, and the fault that
reruns it at every corner doubles that, so CI gains roughly 40 CPU seconds. Most of
the difference is the detector cell in every analysis and the memory run
itself (about 3 s). The six crossings took 12.5 to 23.6 s in pairs run side
by side.

The cell also costs more in any transient that holds it. A six-cycle probe
of detector, pump and filter at tt_027C_1v80 took 6308 iterations with the
new cell and 6301 with the old one, and 15.5 and 17.4 s against 14.3 and
14.6 s in two back-to-back pairs, 8 to 19 % more, because the cell grew from
106 to 138 MOSFETs and from 56 to 76 internal nodes. The detector, model and
loop benches were not run with the new cell.
