.. ===========================================================================
.. model-divider-long-delay.rst      Model divider lost its count past one period
.. ===========================================================================

Model divider lost its count past one input period
==================================================

In the CI run of commit 0756a17 the loop bench's settling comparison read
step_error_pct 1080 % at ss_125C_1v71 against the 20 % of model_agreement,
while tt and ff held. The same bench at ss_125C_1v71 on commit 637ad33
(``signoff sim signoff/olomark.toml loop --corner ss_125C_1v71 -j 1
--samples 0``, schematic) gave the same 1080 %. The settling run itself was
sound (lock error 32.4 ps, no slipped cycle); the model's track from the same
start jumped to +10 ns in its second cycle, and its feedback showed pulses
one ring period wide every period for a while (fb_d events at 23.84, 24.66
and 25.47 ns).

1. Cause
--------

The model's divider core put its whole delay in the clock-to-output time of
the flop that makes the feedback pulse, and that flop holds itself high for
four input edges through its own output. The fit gives the divider a delay
of 0.817 ns at ss_125C_1v71, since the fit's divider fixture carries the
loop's tap load, and the loop bench starts the model 50 mV above its lock
voltage, where band 46 runs at about 1214 MHz, a period of 0.824 ns. The
flop's output was then still pending at the next input edge, so the hold
term read low and the pulse ended after one edge, and the count logic
broke away from the rule. Where the delay stays under one input period,
as at tt and ff, nothing of this shows.

2. Fix
------

The pulse flop now switches 1 ps after its clock and the whole delay sits in
the output buffer (behavioural loop model, divider core). A test runs the
core in ngspice at N = 24 on a 1.25 GHz clock with delays of 0.3 and 0.9 ns
and checks the period of 24 clocks, the pulse of four and the delay; the old
core fails it at 0.9 ns (19.2 ns expected, 17.6 ns read). Where the delay is
under one period the two cores give the same edges.

With the fix the loop bench at ss_125C_1v71 reads step_error_pct 5.229 %
(commit bc32a89, same command, schematic), with the settling run unchanged.

3. Left open
------------

The fit takes the divider's delay from the last ring edge before the
feedback edge, so a delay longer than one ring period reads short by one
period. The loop bench's fit at ss_n40C_1v71 on commit b9ddb4c (crossings
document, section 5) gave 6.08 ps, where the fits at the other corners give
0.60 to 0.82 ns. That moves the model's feedback by one ring period. In a
locked loop a constant delay moves the ring's phase and not the detector's
error, which is an argument and was not checked by a run against a corrected
fit. The model's divider counted right in that run (feedback periods 19.52
to 20.06 ns while it settled). It is not mended here.
