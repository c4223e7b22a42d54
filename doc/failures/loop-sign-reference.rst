Sign check judged a healthy cycle against the wrong phase
=========================================================

The first sign check of the transistor run counted the phase error from the
settling run's static phase (+4.9 ps) and judged every cycle more than 25 ps
from it. A development run at tt_027C_1v80 (schematic) then reported one
sign error: in the last unstepped cycle the feedback edge was 25.6 ps early
of that phase while the pump still gave 0.62 fC of net up charge. The cycle
was healthy. With the real ring, buffer and divider the pump's balance point
lay 30 to 50 ps below the settling run's static phase, as the charges of the
stepped cycles showed (about 1.5 fC of up charge at zero error on the early
side and 2.7 fC on the late side), so a cycle close to the settling run's
phase could carry either sign.

The check now counts the error from the transistor run's own phase, the mean
of its four unstepped cycles, and judges only cycles 50 ps or more away from
it, which is beyond the untrimmed static phase error of 40 ps within which
the balance point can lie. Every cycle after each step is still judged, and
a pump of reversed sign fails every one of them (tests/test_loop.py).
