Monitor pump dummy loads far from the integrator voltage
========================================================

The first dummy loads were a minimum nfet diode and a standard pfet diode.
They sat at 1.23 V and 0.18 V, so the idle sink ran in triode and each
steering event swung the mirror drains by about 0.5 V. That kicked the pump
bias by 15 mV and left a memory of the previous bit in the next charge packet
(timemon bench, tt_027C_1v80, schematic). The dummies were resized to 0.87 V
and 0.93 V (an lvt pfet on the source side), close to vint.
