.. ===========================================================================
.. mon-stream-bit-slips.rst      Stream bits slip over 256 cycles
.. ===========================================================================

Monitor stream slips against the packet iteration over 256 cycles
=================================================================

With the stream back at 256 cycles, the transistor stream at 150 ps differed
from the packet iteration in 14 bits at ss_125C_1v71, while the running
counts of the two streams stayed within 1 (timemon_stream bench, schematic,
run with a 50-minute limit). The earlier runs of the same cells with a
32-cycle stream matched bit for bit at the three corners and the four
crossings.

At 150 ps the density is close to 0.5. The transistor stream alternates and
places a pair of equal bits about every 36 cycles, and the cycle in which a
pair falls moves with sub-microvolt changes of the packets or the threshold.
The packet model has no term for the charge packet's dependence on the
previous bit (about 10 to 30 uV), so each pair can land a cycle early or late
in the iteration, and every such pair costs two mismatched bits. The running
count, which sets the reading, is not affected.

With the stream bench on reltol 1e-4 and a 400 ps step (failure note
"Monitor stream of 256 cycles does not fit a 30-minute run"), the streams
differ in 4, 18 and 2 bits at tt, ss and ff, and the running counts stay
within 1, 2 and 1 (timemon_stream bench, schematic). That step control moves
a cycle's charge packet by up to about 90 uV with the placement of the time
points, which adds to the slips.

With fb driven by the divider's N = 24 pulse and the ramp hold of commit
880c8b0, the streams differ in 4, 18 and 14 bits at tt, ss and ff, and the
running counts stay within 1 at every corner (timemon_stream bench,
schematic, same step control).

This is not mended. The monitor_stream row stays at 0 and is listed in
signoff/pending with the measured figures. The next step is a previous-bit
term in the charge fit, measured on packet cycles that follow both a 0 and
a 1.
