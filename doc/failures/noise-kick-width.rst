Zero-width charge kicks stop the ring
=====================================

The first impulse-sensitivity run at tt_027C_1v80 found only seven rising edges of n1 in 32 ns. After the first kick n1 climbed to 2.5 V and the ring stood still. The kick was a triangular current pulse with a pulse width of zero, and ngspice takes a zero pulse width as the whole run, so the 0.4 mA kick never ended. Each kick now has a 0.1 ps top, and its amplitude is set so that its charge, top included, is 2 fC.
