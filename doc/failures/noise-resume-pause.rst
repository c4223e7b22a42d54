Divider run resumed into a pause taken for a failure
===================================================

The first model bench runs at ss_125C_1v71 and ff_n40C_1v89 stopped in the
budget with "ngspice in 'resume': simulation interrupted", so the bench had no
figure at those corners. With the fitted pump current and lock voltage, the
divider's first feedback edge with its whole path came after the first stop of
the divider run (2 ns after the reference edge), so the run was resumed until
the next feedback edge. A resumed transient that meets its stop condition
reports "simulation interrupted", where the first transient reports "tran
simulation interrupted". The budget that those runs used accepted only the
second line. The model bench at tt_027C_1v80 had resumed twice with the
budget as first committed, which accepted both lines by their text alone.

ngspice reports every pause with the same line, whatever paused the run. A
pause now counts as a met stop condition only where the same output carries
the condition's own "condition met" report, and either line without the other
stops the budget. A resume that runs to the end of the transient ends the
search, and the missing edge is then reported. The model bench at
ss_125C_1v71 and ff_n40C_1v89 runs through with this check (results in
section 4 of the jitter budget).
