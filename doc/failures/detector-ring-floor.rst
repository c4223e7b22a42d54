.. ===========================================================================
.. detector-ring-floor.rst      Ring gain read on an unsettled floor
.. ===========================================================================

Ring gain read on an unsettled floor at the fast cold corner
=============================================================

At ff_n40C_1v89 the detector testbench picked band 43, locked it at 0.988 V
and read 755.9 MHz/V (schematic, commit aa8f3c3), where the loop model's fit
picks band 32 near 0.845 V. Each ring run held the first stage low in its
operating point. At this corner that operating point failed by gmin and by
source stepping, and ngspice fell back to a 3 ns transient operating point.
Three nanoseconds cannot charge the floor filter of the ring (about 15 MOhm
and 3.4 pF), so the floor node started 0.149 V under ibias (0.898 V against
1.046 V in the ring log of that run) and the ring ran on a floor current far
from its settled value. At tt and ss the operating point converged by gmin
stepping and the floor sat within 60 uV of ibias, so their figures were right.

A probe of band 43 at vmid on the same corner header gave these results:

* first stage held low, transient fallback: 1.17 GHz, floor 0.898 V
* first stage held low and the floor set by .ic: 0.65 GHz, because the
  transient fallback ignores .ic and the floor sat at 0.577 V
* no stage held, DC solution by gmin stepping: 1.56 GHz, floor 13 uV from
  ibias

The ring now starts from its balanced operating point, which the DC solution
reaches at every corner. Its own numerical residue starts it within 3 to 5 ns,
so each run lasts 14 ns instead of 9 ns. The testbench checks at the start of
every ring run that the floor lies within 1 mV of ibias and stops otherwise,
so a transient fallback can no longer pass. The floor moves the ring by about
0.1 % a millivolt near 1200 MHz. At ff_n40C_1v89 the testbench now picks
band 32, locks it at 0.839 V and reads 458.9 MHz/V with the floor 12.8 uV
from ibias (detector testbench, schematic, run of section 9 of the detector
testbench document). tt and ss give the same band, lock voltage and gain as
before to within 0.1 MHz/V.
