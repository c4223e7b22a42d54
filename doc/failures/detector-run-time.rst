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
