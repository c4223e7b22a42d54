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

The pump (cells/cp.spice) is rebuilt in parallel with this testbench, with a
dummy buffer of at least 40 dB of loop gain from 0.35 V to vdd - 0.35 V and
only active bits on the steering nodes. No attempt on the pump is recorded
here, so the row is pending and not out of reach. The testbench reads the
row on whatever pump the project holds.
