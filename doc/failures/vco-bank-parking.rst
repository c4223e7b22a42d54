Parked bank plates raise the bank ratio
=======================================

Small pfets were added to park the plate of every open bank capacitor at avdd. The open MOS capacitors then fell into depletion and lost most of their capacitance, so the bank ratio within one range rose from about 1.5 to 1.9 and the range boundaries lost monotonicity at tt_027C_1v80. A smaller unit capacitor did not restore it, because the parasitics of the open branches scale with the unit. The pull-ups were removed, and the open plates float.
