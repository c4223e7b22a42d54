Trim run ran out of memory in its phase errors
==============================================

The first 720 us trim run (N = 12, tt_027C_1v80, model fitted to the
schematic) finished its transient and was then killed by the kernel at about
19 GB. The phase error of each reference edge was taken against every
feedback edge at once, which for 36,000 cycles is a matrix of 1.3 billion
entries. The lock and trim runs now take the errors in blocks of 2048
reference edges against the feedback edges of the same span, which gives the
same errors in a few MB.
