.. ===========================================================================
.. detector-operating-point.rst      False operating points on the new pump
.. ===========================================================================

False operating points on the new pump
======================================

On the pump with the class-AB dummy buffer and self-cascoded mirrors (main at
commit b9ddb4c), the first run of make detector-grid stopped twice (commit
b6894e3, schematic). At ff_n40C_1v89 the run of pump code 15 did not settle
at its first offset (-12.6, -16.3 and -19.4 fC on three cycles). In mismatch
sample 1 at tt_027C_1v80 the idle current at trim code -4 read 2.7 mA, which
put the predicted zero at -659 ns.

In both cases dynamic gmin stepping failed and true gmin stepping returned a
state that the circuit cannot hold. In the idle case ref sat at 0.863 V and
fb at 0.861 V with both sources at 0 V, up at 0.71 V and the dummy node at
1.32 V. The same operating point taken alone in a fresh session gave the
same state, so it did not come from the session's history. The attempts
below were made on that sample's deck at trim code -4, and the last two also on
the deck of ff_n40C_1v89 at pump code 3.

=====================================  =========================================
Attempt                                Operating point
=====================================  =========================================
option itl1=500                        the same false state
option noopiter                        the same false state
option gminsteps=0                     source stepping failed, and the
                                       transient fallback gave 1.67 uA into the
                                       filter with the trim reference unsettled
.nodeset of every node from the        converged, -56.9 nA into the filter;
checked operating point at trim        at ff_n40C_1v89 the operating point of
code 0                                 pump code 3 from the same nodesets was
                                       false (ref 0.899 V, 3.37 mA)
option rshunt=1e12                     converged in both cases, -56.95 nA at
                                       trim code -4 and -0.04 nA at pump
                                       code 3, and pump codes 9 and 15 at ff
                                       converged without gmin stepping
=====================================  =========================================

The pump deck now runs with rshunt=1e12, 1 TOhm from every node to ground,
which leaks under 2 pA from any node, 0.00004 fC a cycle at the filter. With
the shunt alone the testbench at ff_n40C_1v89 still stopped at the operating
point of pump code 15 (ref 0.834 V, 3.75 mA, commit 42fa279), in a session
that had run codes 9 and 3 before and again after a reset of the deck. The
same deck with the shunt and the nodesets converged at codes 3 and 15 without
gmin stepping.

The testbench therefore takes the operating point of the pump deck at pump
code 9 and trim code 0 in a session of its own, checks it, and writes every
node voltage as a .nodeset into the deck of the pump and idle sessions, which
also carry the shunt. Every run's first point and every idle point must have
ref and fb within 0.1 V of ground and at most 20 uA into the filter. A false
operating point is taken once more after a reset of the deck, and the
testbench stops if it is still false. This costs one more parse of the deck
and one operating point a run.
