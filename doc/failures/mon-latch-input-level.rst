Monitor latch too slow with standard pfet preamplifier loads
=============================================================

The preamplifier first had pfet_01v8 diode loads, which put its outputs and the
latch input gates at 0.63 V, barely above threshold. The latch took 3.5 ns to
resolve 13 mV at tt_027C_1v80 (schematic). The loads are now pfet_01v8_lvt,
which raises the latch inputs to about 1.2 V, and the latch resolves in about
0.3 ns.
