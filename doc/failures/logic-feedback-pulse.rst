.. ===========================================================================
.. logic-feedback-pulse.rst      Harness held fb for four ring periods
.. ===========================================================================

Harness held fb for four ring periods
=====================================

The logic bench's harness held fb high for the divider's fitted count of
four ring periods at every N. The divider's output is high for one clk2
period, 4 + (N mod 4) ring periods (design review, section 5.1), so at
N = 13 to 15, 17 to 19 and 21 to 23 the falling edges came one to three
ring periods early. The gain count takes both edges of fb.

The harness now holds fb for the fitted count at N = 24 plus N mod 4. The
logic bench was run before and after the change (``signoff sim -j 1``,
commits 6117b34 and 703d656). Both printed checks=191, misses=3,
failures=0, reset_unknowns=0 and the same lock times. Three cases changed,
all at N mod 4 = 2, as listed below, and every check of them still passes.

=================  ===================  ==================
Case               Before               After
=================  ===================  ==================
lock_ss_n18        gain 14, code 10,    gain 15, code 9,
                   lock 18.06 us        lock 18.14 us
lock_ff_n14_s4     gain 36              gain 35
trim_small_move    gain 21              gain 22
=================  ===================  ==================

A falling edge near the end of a count window moves the count by one. Over
eight phases at N = 24, a pulse of 4 and of 7 ring periods gave counts
within one of each other and sums of 167 and 168 (the unit test's eight gain
cases, scratch run of the harness of commit 703d656).
