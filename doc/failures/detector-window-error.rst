.. ===========================================================================
.. detector-window-error.rst      Static error across the control window
.. ===========================================================================

Static error moves out of 25 ps across the control window
=========================================================

The specification holds the static phase error after trim to 25 ps, and the
plan holds it there when vctrl moves anywhere in the control window after a
trim at the lock voltage, at every pump code the logic sets (design review,
section 6, R20). The detector testbench trims each of pump codes 3, 9 and 15
at the lock voltage and then reads the error at 0.45 V, vmid and
vdd - 0.45 V. The row spe_window misses at every corner (detector testbench,
schematic, commit 83ef67a, pump of commit aa8f3c3).

The table below gives the worst point and the two ends of the window at the
nominal code 9.

==============  ==================  ================  ===================
Corner          Worst point         Code 9 at 0.45 V  Code 9 at vdd - 0.45
==============  ==================  ================  ===================
tt_027C_1v80    -731.2 ps, code 3   -379.6 ps         +60.0 ps
ss_125C_1v71    -915.6 ps, code 3   -416.2 ps         +83.0 ps
ff_n40C_1v89    -985.5 ps, code 3   -470.1 ps         +77.5 ps
==============  ==================  ================  ===================

At vmid every point holds but code 3 at ss (-36.5 ps). The whole grid is in
the detector testbench document, section 10.

1. Cause
--------

At the low end of the window the pump's dummy buffer leaves the dummy node
about 54 mV above vctrl, because its lvt input pair's tail leaves saturation
below about 0.6 V, and the sink array's drain runs out of headroom. The net
charge at the trimmed zero then rises to about +18 fC a cycle at code 9
(design review, section 5, T1). The down current is also weaker there, so the
zero lies further out than 18 fC over the balance gain: at tt and code 9 the
read at -209.6 ps still gave +7.8 fC. At the high end the charge turns
negative by a few femtocoulombs. The error is 2.7 to 3.9 times larger at
code 3 than at code 15, so most of it is a charge that does not scale with
Icp.

2. Attempts
-----------

Attempt 1, the rebuilt pump. The pump of main at commit b9ddb4c has a
class-AB rail-to-rail dummy buffer and self-cascoded mirrors with the code
switches on the drain side. On it the testbench (commit 19bcdc6, corner runs of
``make detector-grid``, schematic) gives the worst points below.

==============  ==================  ================  ===================
Corner          Worst point         Code 9 at 0.45 V  Code 9 at vdd - 0.45
==============  ==================  ================  ===================
tt_027C_1v80    +57.4 ps, code 3    -2.08 ps          +20.38 ps
ss_125C_1v71    +65.0 ps, code 3    -1.55 ps          +27.72 ps
ff_n40C_1v89    +68.8 ps, code 3    +9.54 ps          +22.74 ps
==============  ==================  ================  ===================

The low end now holds at codes 9 and 15, and misses only at code 3 at tt and
ff (+28.3 and +68.9 ps). The high end reads +19.7 to +65.0 ps and misses at
code 3 at every corner and at codes 9 and 15 at ss. The error at code 3 is
two to three times that at codes 9 and 15, so what remains is mostly a charge
that does not scale with Icp, now of the other sign at the top of the window.
Its source in the pump at vdd - 0.45 V (the source array's drain headroom
against the switch and cascode, or the switches' charge injection) has not
been taken apart by a probe yet.

The row stays pending with 68.8 ps at ff_n40C_1v89. Two further attempts
are needed before it can be called out of reach.
