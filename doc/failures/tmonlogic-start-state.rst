.. ===========================================================================
.. tmonlogic-start-state.rst      Run flag tripped by start transient
.. ===========================================================================

Run flag tripped by an unsettled start state
============================================

A run-length sweep of the ideal modulator at densities of 0.66 to 0.74 showed
runs of five and six equal bits, which would set the run flag on a healthy
stream. The start states had been drawn from -5 ns to +5 ns of charge, and a
state above the comparator threshold lies outside the modulator's settled range
of -10 ns to 0, so the first cycles discharged several times in a row. With
start states drawn from the settled range no run longer than three bits was
found. In the logic, two slots after preset are dropped before counting, so a
monitor whose preset leaves the integrator slightly off its threshold settles
before the first counted bit.
