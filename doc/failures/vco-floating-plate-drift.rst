Floating bank plates drift at the cold corner
=============================================

At ff_n40C_1v89 the tuning testbench failed at band 15 with vctrl at 0.45 V, where all four bank switches are open. The period fell from 1.93 ns to 1.34 ns over 20 ns at full swing, so the settled-period check stopped the run. The open plates float, are pumped by the ring through the MOS capacitors, and settle only through junction leakage, which is very small when cold. The fix is not yet in the cell. Parking the plates at avdd removes the drift but changes the bank ratio (see the note on parked bank plates), so the unit capacitor and range legs must be resized together.
