===========================================
Olomark run times
===========================================

1. Whole CI run
===============

The figures below were measured on one run of ``bash .ci/run`` in a clean clone of the project, with the shared lock beside it, an empty HOME and CI set, on the 8-core development machine. Two long monitor runs (``make monitor-reading``) shared the machine for the whole run, so every wall time here is somewhat longer than CI alone would give. That run held the loop bench at 3 us, and it took 110 minutes from start to verdict (09:25 to 11:15). The loop bench at ff_n40C_1v89 did not finish within its 90-minute limit, because it was queued for 12 minutes behind the other benches, spent 11 minutes in its tuning runs and 2 minutes in its prelude, and its 3 us transient had not ended after 77 minutes. That run therefore failed. It is the only whole CI run made so far.

The loop bench now stops at 2 us, with a limit of 110 minutes. From the transient rates above, its ff run is expected to take about 65 minutes and the whole CI run about 80 minutes, which is inside the 120-minute cut but far over the 30 minutes aimed at. The closed transistor loop is the long pole.

2. Benches
==========

The table gives the wall time of each bench run, from its first to its last file, in that CI run. ngspice runs on one thread, and signoff starts the runs of every bench side by side, so the wall time of a run is close to its CPU time once fewer runs than cores remain, and up to about 1.3 times longer at the start of the run, when more runs than cores were going.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18 24

   * - Bench
     - tt_027C_1v80 (s)
     - ss_125C_1v71 (s)
     - ff_n40C_1v89 (s)
     - Note
   * - tuning
     - 503
     - 483
     - 585
     -
   * - divider
     - 291
     - 231
     - 331
     -
   * - pfd
     - 404
     - 318
     - 530
     -
   * - pump
     - 2
     - 1
     - 2
     -
   * - timemon
     - 1254
     - 1212
     - 1267
     - Five mismatch samples at tt took 1231, 18, 1183, 1198 and 17 s. Two stopped with the error 'comparator decisions are not one clean step', in the bench's threshold search.
   * - loop
     - 5179
     - 4725
     - over 5400
     - 3 us closed loop. The transient alone took 4505 s at tt and 4071 s at ss. At ff the bench was stopped at its 90-minute limit.

The unit tests (``make unit``) took 16 s, and the Verilator build of the reading harness about 10 s.
