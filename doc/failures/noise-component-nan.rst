Undefined noise component in the output buffer
==============================================

At ff_n40C_1v89 the budget stopped on a rawfile that held -nan. The value was the channel component (.id) of the buffer's output nfet, xbuffer.xn3, at a frozen point with clk near 0 V, while that device's total and the plot's output noise were finite and agreed with the sum of the device totals. The rawfile reader rejected any value that was not finite. Finiteness is now checked on the vectors that the budget uses (each device's total and flicker, and the output noise), and the device totals must add up to the output noise.
