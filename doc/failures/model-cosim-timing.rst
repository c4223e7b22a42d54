Logic library failed to link with the monitor's timing
======================================================

The first build of the logic with the behavioural monitor, with ``--timing``
passed to vlnggen so that d_cosim sets the simulation time the monitor reads,
stopped in the link with "cannot find _obj_dir/verilated_timing.o". Verilator
builds its timing runtime only for a design that holds a delay, and the
monitor then had none, while vlnggen links that object whenever ``--timing``
is given. The monitor now gives its strobe and bit the cells' output delays
(0.5 ns and 0.7 ns after the falling reference edge), which is a delay of
the design, and the library links.
