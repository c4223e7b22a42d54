Too few measured periods after a random start
=============================================

With the start-up skipped as a number of output edges, N = 15 at 2400 MHz left
only two measured periods in the divider bench at tt_027C_1v80, because the
first output edge after the random initial state came 1.5 output periods late.
The case was counted as an error although every period was right. The start-up
is now a time of two output periods, and the transient runs 6.2 output periods,
which leaves at least three whole periods to count.
