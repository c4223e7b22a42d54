.. ===========================================================================
.. mon-stream-run-time.rst      256-cycle stream past the run limit
.. ===========================================================================

Monitor stream of 256 cycles does not fit a 30-minute run
=========================================================

The whole-monitor stream had been cut from 256 cycles to 32 to keep the
timemon bench short. It is back at 256 cycles, and the bench no longer fits
its 30-minute limit. A stream cycle costs about 600 time points, of which
about 340 sit at the four reference edges where the monitor's logic switches
(counted in an earlier 32-cycle stream at tt_027C_1v80), and 256 cycles take
27 to 28 minutes of one core on their own.

The following attempts were recorded on the schematic with wire loads, on the
shared 8-core machine at a load average of about eight.

======================================  ===================================
Run                                     Result
======================================  ===================================
timemon bench with the stream,          timed out at 30 minutes, stream
ss_125C_1v71                            not finished 25.4 minutes after
                                        it started
timemon bench with the stream,          timed out at 30 minutes, stream
tt_027C_1v80                            not finished 26.1 minutes after
                                        it started
stream alone (timemon_stream,           1897 s wall, 1826 CPU s, stream
50-minute limit), ss_125C_1v71          1655 s
stream alone, tt_027C_1v80              1944 s wall, 1793 CPU s, stream
                                        1607 s
stream alone, ff_n40C_1v89              1994 s wall, 1849 CPU s, stream
                                        1660 s
======================================  ===================================

The stream now runs as its own bench, timemon_stream
(``benches/timemon.py --stream``), which repeats only the threshold
staircases and the packet run that the packet iteration needs, and the
readings stay in the timemon bench, which then takes 244 to 280 CPU s a
corner. The stream bench still passes 30 minutes at every corner, so its rows
are listed in signoff/pending with the measured times. A run within the
limit needs a cheaper cycle on transistors, for example a looser step control
that still keeps the packet scatter below a microvolt, which has not been
tried.
