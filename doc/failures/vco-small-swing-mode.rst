Ring falls into a small-swing mode
==================================

With nfet_01v8_lvt inverter devices, or with wider starve devices (24 and 48 um), the starved ring settled at low control voltage in range 0 into a fast oscillation of small swing. The tap output moved only between 1.2 and 1.55 V, and the period shrank from about 1.3 ns to under 0.5 ns over 20 ns. The low-threshold inverters keep enough gain on the collapsed internal rails (the starve device drains) to sustain this mode. The inverters were returned to standard-threshold devices with 16 and 32 um starve devices, and the tuning testbench now fails any run whose output swings less than 80 % of the supply.
