.. ===========================================================================
.. tmonlogic-interface-timing.rst      Logic timing against monitor cells
.. ===========================================================================

Swap, preset and strobe timing between the reading logic and the monitor
========================================================================

olomark_tmon runs on the rising reference edge and changes its outputs just
after it. A Verilator trace of the logic against a monitor that follows the
cells' cycle (tests/test_tmon.py) shows that it raises swap on the edge that
samples the strobe of the last unswapped cycle, which is 20 ns into that
cycle. The first cut's cells used swap as it came, so it would have reached
the pump 0.5 ns into that cycle's discharge window and reversed the rest of
it. The strobe was the latch clock, high from 10 ns to about 0.2 ns after the
same edge, so the logic sampled it with no hold margin, and a clock arriving a
little late would have missed every bit. Preset was released 0.5 ns after a
rising edge, which the half flop sees about 0.1 ns later through the
reference buffer, so the cycle could open one reference period early. These
three were found from the trace and the netlists. The first cut's cells were
not run with the logic's timing.

The cells now retime both controls. A latch in the edge cell passes swap to
the pump and comparator only while half and win are low, from 30.6 ns to the
next cycle. A second latch, open while the reference is low, releases preset
on the following falling edge, 10 ns from any rising one. The strobe to the
logic is win, high from 10 to 30 ns, and the latch keeps its own clock. The
logic and its ports were not changed. The timemon bench drives the assembled
monitor with the logic's timing and prints the margins (interface_errors,
strobe_margin_ns, swap_phase_ns, preset_margin_ns).
