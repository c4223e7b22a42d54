Mid-rail buffer offset and slow settling
========================================

The class-AB diamond follower that drives vmid first used a standard pfet input follower against an lvt nfet output device. The threshold difference put vmid 210 mV above avdd/2 at tt. Both followers and both output devices were moved to lvt devices, which brings vmid to 35 mV under avdd/2 at tt. With 4 um output devices the filter took over 500 ns to reach vmid from a rail. The output devices were widened to 16 um (nfet) and 32 um (pfet), so the 25 pF filter settles to within 15 mV in 200 ns from either rail at tt, ss_125C_1v71 and ff_n40C_1v89.
