.. ===========================================================================
.. mon-harness-build.rst      Reading bench rebuilt its logic harness
.. ===========================================================================

Monitor reading bench rebuilt its Verilator harness in every run
================================================================

The timemon bench read its intervals through olomark_tmon with the default
harness of the reading model, which builds both Verilator harnesses of
tb/tmon in a temporary folder once a process. The build took 35.5 s of user
and 3.0 s of system time, more than the 20 readings themselves (about 2 s),
and every corner and mismatch sample paid it again.

The bench now takes the harness that the build target leaves in build/tmon
when it is no older than its sources, as the detector testbench already did,
and builds its own copy in the run folder otherwise. The readings are the
same bit for bit (timemon bench, tt_027C_1v80 and samples 1 and 2,
schematic: error_ps 3.50, 2.50 and 3.75 ps before and after).
