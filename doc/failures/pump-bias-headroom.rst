Bias reference lost regulation on pfet threshold
================================================

The first bias cell used standard pfet_01v8 mirrors at W/L = 2. Their source-gate voltage at 10 uA is about 1.4 V at tt, which left the pump reference's pass device with no drain headroom, so the resistor reference sat 45 mV under its set point with the amplifier output at its rail. The mirrors were changed to pfet_01v8_lvt (about 0.67 V at 10 uA), the pass device to nfet_01v8_lvt, and the amplifier's input pair to wide standard pfets, whose higher threshold lifts the amplifier's output range above the pass gate voltage.
