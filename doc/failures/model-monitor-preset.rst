Monitor fit started from an offset preset level
===============================================

The first seven-cycle monitor fit put the preset level 40 mV below vmid and
gave a gain 1.3 % low in the unswapped state against the timemon bench's fit
(tt_027C_1v80, schematic). The packet run moves the comparator's reference
(vmon) by each cycle's offset, and preset holds the integrator at vmon, so an
offset on the first cycle moved the preset level and the states of the
charge cycles with it. The first cycle now has no offset, the state starts at
vmid, and the gain is within 0.4 % in both states.
