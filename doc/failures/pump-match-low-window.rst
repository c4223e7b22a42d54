Pump down current compressed at the bottom of the window
========================================================

With 1 um long current sources the down current fell and the up current rose toward the low end of the control window, and the mismatch reached 6.5 % at tt. The sources were lengthened to 3 um with the width scaled to keep the overdrive, and the up array was made 1.4 % narrower than its diode to centre the match at mid-window. The worst mismatch over 0.45 V to vdd - 0.45 V is now 3.4 % at tt.
