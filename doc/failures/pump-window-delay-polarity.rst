Lock-window delay inverted the sampling clock
=============================================

The first RC delay for the lock windows had three inverters, so the window flops were clocked by the falling edge of the delayed reference and sampled the wrong half cycle. Neither window ever opened. The delay now has two inverters around the RC section with a third inverter as a matching load only.
