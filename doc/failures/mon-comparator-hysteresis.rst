Monitor comparator hysteresis from the bit latch
=================================================

The regenerative latch first drove the swap multiplexer and a NAND bit latch
directly. The input capacitance of each NAND depends on the state of the latch,
so the latch output that was loaded more depended on the previous bit. The
threshold moved by 3.5 mV with the bit, and the two swap states disagreed by
7 mV on the threshold staircase (timemon bench, tt_027C_1v80, schematic). Each
latch output now drives one equal inverter and the bit is held in a NOR latch,
after which both swap states give the same threshold within 40 uV.
