Model fit loaded the bias outputs twice
=======================================

The first fit put the band for 1200 MHz at 50 where the tuning bench finds 41, and measured 65 uA at pump code 7 against 70 uA nominal (tt_027C_1v80, schematic). Its fixtures loaded every output of the bias cell with a diode, including the output that the ring or the pump in the same fixture takes through its own diode, so that cell ran on part of its bias current. Each fixture now loads only the bias outputs that no cell of it takes.
