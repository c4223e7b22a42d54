* =============================================================================
* vco.spice      Three-stage ring oscillator with band bank
* =============================================================================

.subckt vco vctrl band0 band1 band2 band3 band4 band5 en ibias out avdd avss

* -----------------------------------------------------------------------------
* Control inverters
* -----------------------------------------------------------------------------
xienp    enb    en     avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ min static logic
xienn    enb    en     avss   avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min static logic
xib0p    bb0    band0  avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ min static logic
xib0n    bb0    band0  avss   avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min static logic
xib1p    bb1    band1  avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ min static logic
xib1n    bb1    band1  avss   avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min static logic
xib2p    bb2    band2  avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ min static logic
xib2n    bb2    band2  avss   avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min static logic
xib3p    bb3    band3  avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ min static logic
xib3n    bb3    band3  avss   avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min static logic
xib4p    bb4    band4  avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ min static logic
xib4n    bb4    band4  avss   avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min static logic
xib5p    bb5    band5  avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ min static logic
xib5n    bb5    band5  avss   avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min static logic

* -----------------------------------------------------------------------------
* Floor current from ibias
* -----------------------------------------------------------------------------
* The floor does not carry vctrl, so its gate is filtered near 1.5 kHz to keep
* the bias cell's flicker out of the ring. The kit's xhigh_po model shows almost
* no thermal noise in .noise. A res_high_po of the same value in place of xrf,
* whose noise is modelled, adds 0.02 ps to the jitter budget at tt_027C_1v80.
xmbd     ibias   ibias   bsd     avss  sky130_fd_pr__nfet_01v8      w=4      l=4     ad=1.16    as=1.16    pd=8.58    ps=8.58    $ 1:22.4 to xmbm, L as xmbm
xrbd     bsd     avss    avss  sky130_fd_pr__res_high_po_1p41 l=140     $ about 32 kOhm, width as xrbm
xrf      ibias   floor   avss  sky130_fd_pr__res_xhigh_po_0p35 l=2700    $ about 20 MOhm, floor pole
xsf      ibias   bypassb floor   avdd  sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ lvt, passes ibias near 1.2 V
xcf      avss    floor   avss    avss  sky130_fd_pr__nfet_01v8      w=20     l=20    ad=5.8     as=5.8     pd=40.58   ps=40.58   $ about 3.4 pF, floor pole
xmbm     sum     floor   bsm     avss  sky130_fd_pr__nfet_01v8      w=89.6   l=4     ad=25.984  as=25.984  pd=179.78  ps=179.78  $ long L and degenerated for noise
xrbm     bsm     avss    avss  sky130_fd_pr__res_high_po_1p41 l=5.1     $ 1/22.4 of xrbd

* Filter bypass at start-up
* xsf shorts the filter for 5 to 7 us after en rises, so the floor settles
* through xmbd instead of the 110 us filter time constant.
xrd      en      delay   avss  sky130_fd_pr__res_xhigh_po_0p35 l=450     $ about 3.3 MOhm, bypass time
xcd      delay   avdd    delay   avss  sky130_fd_pr__nfet_01v8      w=20     l=20    ad=5.8     as=5.8     pd=40.58   ps=40.58   $ about 3.4 pF, gate at avdd
xdz      delay   enb     avss    avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ min, resets delay
xdp      bypass  delay   avdd    avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ weak, slow input
xdn      bypass  delay   avss    avss  sky130_fd_pr__nfet_01v8      w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ weak, slow input
xbp      bypassb bypass  avdd    avdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ min static logic
xbn      bypassb bypass  avss    avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ min static logic

* -----------------------------------------------------------------------------
* V-to-I
* -----------------------------------------------------------------------------
xmv      sum     vctrl   nsv     avss  sky130_fd_pr__nfet_01v8_lvt  w=36     l=0.5   ad=10.44   as=10.44   pd=72.58   ps=72.58   $ lvt, conducts from 0.45 V
xrv      nsv     avss    avss  sky130_fd_pr__res_high_po_2p85 l=42      $ about 4.9 kOhm, sets Kvco/f
xmen     pd      en      sum     avss  sky130_fd_pr__nfet_01v8      w=16     l=0.15  ad=4.64    as=4.64    pd=32.58   ps=32.58   $ wide, low drop
xmpd     pd      pd      avdd    avdd  sky130_fd_pr__pfet_01v8_lvt  w=50.4   l=0.5   ad=14.616  as=14.616  pd=101.38  ps=101.38  $ lvt keeps sum high for xmbm
xmpu     pd      en      avdd    avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ min, pulls pd up

* -----------------------------------------------------------------------------
* Range legs
* -----------------------------------------------------------------------------
* Thermometer legs make each range about 1.45x faster than the last, which
* two binary legs cannot. Leg 1 is on for band4 or band5, leg 2 for band5
* and leg 3 for both.
xml0     nd      pd      avdd    avdd  sky130_fd_pr__pfet_01v8_lvt  w=26.1   l=0.5   ad=7.569   as=7.569   pd=52.78   ps=52.78   $ range 0 current
xml1     l1      pd      avdd    avdd  sky130_fd_pr__pfet_01v8_lvt  w=17.1   l=0.5   ad=4.959   as=4.959   pd=34.78   ps=34.78   $ range 1 step
xs1a     nd      bb4     l1      avdd  sky130_fd_pr__pfet_01v8      w=24     l=0.15  ad=6.96    as=6.96    pd=48.58   ps=48.58   $ wide, low drop
xs1b     nd      bb5     l1      avdd  sky130_fd_pr__pfet_01v8      w=24     l=0.15  ad=6.96    as=6.96    pd=48.58   ps=48.58   $ wide, low drop
xml2     l2      pd      avdd    avdd  sky130_fd_pr__pfet_01v8_lvt  w=39.6   l=0.5   ad=11.484  as=11.484  pd=79.78   ps=79.78   $ range 2 step
xs2      nd      bb5     l2      avdd  sky130_fd_pr__pfet_01v8      w=36     l=0.15  ad=10.44   as=10.44   pd=72.58   ps=72.58   $ wide, low drop
xml3     l3      pd      avdd    avdd  sky130_fd_pr__pfet_01v8_lvt  w=121.2  l=0.5   ad=35.148  as=35.148  pd=242.98  ps=242.98  $ range 3 step, ring compresses
xs3a     l3m     bb4     l3      avdd  sky130_fd_pr__pfet_01v8      w=72     l=0.15  ad=20.88   as=20.88   pd=144.58  ps=144.58  $ wide, series pair
xs3b     nd      bb5     l3m     avdd  sky130_fd_pr__pfet_01v8      w=72     l=0.15  ad=20.88   as=20.88   pd=144.58  ps=144.58  $ wide, series pair

* -----------------------------------------------------------------------------
* Starve bias
* -----------------------------------------------------------------------------
* xmnd and xmnp are stacks of 0.3 um segments. A stack keeps the threshold of
* the 0.3 um starve devices, so the ratio holds within 1 % over the corners,
* and its flicker falls with the number of segments. A single long device has
* a lower threshold, which shifts the ratio by -11 to +8 % over the corners.
xmnd     nd      nd      nds1    avss  sky130_fd_pr__nfet_01v8      w=103    l=0.3   ad=29.87   as=29.87   pd=206.58  ps=206.58  $ 8-segment stack, 1.5:1 to each xns
xmnd2    nds1    nd      nds2    avss  sky130_fd_pr__nfet_01v8      w=103    l=0.3   ad=29.87   as=29.87   pd=206.58  ps=206.58  $ stack segment
xmnd3    nds2    nd      nds3    avss  sky130_fd_pr__nfet_01v8      w=103    l=0.3   ad=29.87   as=29.87   pd=206.58  ps=206.58  $ stack segment
xmnd4    nds3    nd      nds4    avss  sky130_fd_pr__nfet_01v8      w=103    l=0.3   ad=29.87   as=29.87   pd=206.58  ps=206.58  $ stack segment
xmnd5    nds4    nd      nds5    avss  sky130_fd_pr__nfet_01v8      w=103    l=0.3   ad=29.87   as=29.87   pd=206.58  ps=206.58  $ stack segment
xmnd6    nds5    nd      nds6    avss  sky130_fd_pr__nfet_01v8      w=103    l=0.3   ad=29.87   as=29.87   pd=206.58  ps=206.58  $ stack segment
xmnd7    nds6    nd      nds7    avss  sky130_fd_pr__nfet_01v8      w=103    l=0.3   ad=29.87   as=29.87   pd=206.58  ps=206.58  $ stack segment
xmnd8    nds7    nd      avss    avss  sky130_fd_pr__nfet_01v8      w=103    l=0.3   ad=29.87   as=29.87   pd=206.58  ps=206.58  $ stack segment
xmnz     nd      enb     avss    avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ min, pulls nd down
xmnp     pb      nd      nps1    avss  sky130_fd_pr__nfet_01v8      w=42.4   l=0.3   ad=12.296  as=12.296  pd=85.38   ps=85.38   $ stack as xmnd, 0.41 of its current
xmnp2    nps1    nd      nps2    avss  sky130_fd_pr__nfet_01v8      w=42.4   l=0.3   ad=12.296  as=12.296  pd=85.38   ps=85.38   $ stack segment
xmnp3    nps2    nd      nps3    avss  sky130_fd_pr__nfet_01v8      w=42.4   l=0.3   ad=12.296  as=12.296  pd=85.38   ps=85.38   $ stack segment
xmnp4    nps3    nd      nps4    avss  sky130_fd_pr__nfet_01v8      w=42.4   l=0.3   ad=12.296  as=12.296  pd=85.38   ps=85.38   $ stack segment
xmnp5    nps4    nd      nps5    avss  sky130_fd_pr__nfet_01v8      w=42.4   l=0.3   ad=12.296  as=12.296  pd=85.38   ps=85.38   $ stack segment
xmnp6    nps5    nd      nps6    avss  sky130_fd_pr__nfet_01v8      w=42.4   l=0.3   ad=12.296  as=12.296  pd=85.38   ps=85.38   $ stack segment
xmnp7    nps6    nd      nps7    avss  sky130_fd_pr__nfet_01v8      w=42.4   l=0.3   ad=12.296  as=12.296  pd=85.38   ps=85.38   $ stack segment
xmnp8    nps7    nd      avss    avss  sky130_fd_pr__nfet_01v8      w=42.4   l=0.3   ad=12.296  as=12.296  pd=85.38   ps=85.38   $ stack segment
xmpb     pb      pb      avdd    avdd  sky130_fd_pr__pfet_01v8      w=12.3   l=0.3   ad=3.567   as=3.567   pd=25.18   ps=25.18   $ L as xps, 1:1.3 to ring starve

* -----------------------------------------------------------------------------
* Ring
* -----------------------------------------------------------------------------
* The starve devices are kept narrow. Wider drains store enough charge to
* stall range 0 at ff_n40C_1v89 when the bank is open.
xps1     sp1    pb     avdd   avdd  sky130_fd_pr__pfet_01v8      w=16     l=0.3   ad=4.64   as=4.64   pd=32.58  ps=32.58   $ 2x min L for flicker
xpi1     n1     n3     sp1    avdd  sky130_fd_pr__pfet_01v8      w=8      l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ min L for speed
xni1     n1     n3     sn1    avss  sky130_fd_pr__nfet_01v8      w=4      l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ min L for speed
xns1     sn1    nd     avss   avss  sky130_fd_pr__nfet_01v8      w=8      l=0.3   ad=2.32   as=2.32   pd=16.58  ps=16.58   $ 2x min L for flicker
xps2     sp2    pb     avdd   avdd  sky130_fd_pr__pfet_01v8      w=16     l=0.3   ad=4.64   as=4.64   pd=32.58  ps=32.58   $ 2x min L for flicker
xpi2     n2     n1     sp2    avdd  sky130_fd_pr__pfet_01v8      w=8      l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ min L for speed
xni2     n2     n1     sn2    avss  sky130_fd_pr__nfet_01v8      w=4      l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ min L for speed
xns2     sn2    nd     avss   avss  sky130_fd_pr__nfet_01v8      w=8      l=0.3   ad=2.32   as=2.32   pd=16.58  ps=16.58   $ 2x min L for flicker
xps3     sp3    pb     avdd   avdd  sky130_fd_pr__pfet_01v8      w=16     l=0.3   ad=4.64   as=4.64   pd=32.58  ps=32.58   $ 2x min L for flicker
xpi3     n3     n2     sp3    avdd  sky130_fd_pr__pfet_01v8      w=8      l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ min L for speed
xni3     n3     n2     sn3    avss  sky130_fd_pr__nfet_01v8      w=4      l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ min L for speed
xns3     sn3    nd     avss   avss  sky130_fd_pr__nfet_01v8      w=8      l=0.3   ad=2.32   as=2.32   pd=16.58  ps=16.58   $ 2x min L for flicker

* -----------------------------------------------------------------------------
* Hold state when disabled
* -----------------------------------------------------------------------------
* With en low the starve bias is cut and n1, n2, n3 are held at 1, 0, 1, so
* out is low and the ring restarts from exactly one unbalanced stage.
xh1      n1     en     avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, static hold
xh2      n2     enb    avss   avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, static hold
xh3      n3     en     avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, static hold

* -----------------------------------------------------------------------------
* Band bank
* -----------------------------------------------------------------------------
* A switch closes when its band bit is low, so a larger code runs faster.
* An open plate is parked at avdd, which keeps its capacitor depleted. A
* floating plate settles only through junction leakage and drifts for tens
* of nanoseconds at -40 C.
xc10     c10    n1     c10    avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.46  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ 1x unit, MIM too coarse
xw10     c10    bb0    avss   avss  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ lvt for low Ron
xq10     c10    bb0    avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, parks open plate
xc11     c11    n1     c11    avss  sky130_fd_pr__nfet_01v8      w=0.84   l=0.46  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ 2x unit, MIM too coarse
xw11     c11    bb1    avss   avss  sky130_fd_pr__nfet_01v8_lvt  w=0.84   l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ lvt for low Ron
xq11     c11    bb1    avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, parks open plate
xc12     c12    n1     c12    avss  sky130_fd_pr__nfet_01v8      w=1.68   l=0.46  ad=0.4872 as=0.4872 pd=3.94   ps=3.94    $ 4x unit, MIM too coarse
xw12     c12    bb2    avss   avss  sky130_fd_pr__nfet_01v8_lvt  w=1.68   l=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94    $ lvt for low Ron
xq12     c12    bb2    avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, parks open plate
xc13     c13    n1     c13    avss  sky130_fd_pr__nfet_01v8      w=3.36   l=0.46  ad=0.9744 as=0.9744 pd=7.3    ps=7.3     $ 8x unit, MIM too coarse
xw13     c13    bb3    avss   avss  sky130_fd_pr__nfet_01v8_lvt  w=3.36   l=0.15  ad=0.9744 as=0.9744 pd=7.3    ps=7.3     $ lvt for low Ron
xq13     c13    bb3    avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, parks open plate
xc20     c20    n2     c20    avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.46  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ 1x unit, MIM too coarse
xw20     c20    bb0    avss   avss  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ lvt for low Ron
xq20     c20    bb0    avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, parks open plate
xc21     c21    n2     c21    avss  sky130_fd_pr__nfet_01v8      w=0.84   l=0.46  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ 2x unit, MIM too coarse
xw21     c21    bb1    avss   avss  sky130_fd_pr__nfet_01v8_lvt  w=0.84   l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ lvt for low Ron
xq21     c21    bb1    avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, parks open plate
xc22     c22    n2     c22    avss  sky130_fd_pr__nfet_01v8      w=1.68   l=0.46  ad=0.4872 as=0.4872 pd=3.94   ps=3.94    $ 4x unit, MIM too coarse
xw22     c22    bb2    avss   avss  sky130_fd_pr__nfet_01v8_lvt  w=1.68   l=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94    $ lvt for low Ron
xq22     c22    bb2    avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, parks open plate
xc23     c23    n2     c23    avss  sky130_fd_pr__nfet_01v8      w=3.36   l=0.46  ad=0.9744 as=0.9744 pd=7.3    ps=7.3     $ 8x unit, MIM too coarse
xw23     c23    bb3    avss   avss  sky130_fd_pr__nfet_01v8_lvt  w=3.36   l=0.15  ad=0.9744 as=0.9744 pd=7.3    ps=7.3     $ lvt for low Ron
xq23     c23    bb3    avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, parks open plate
xc30     c30    n3     c30    avss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.46  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ 1x unit, MIM too coarse
xw30     c30    bb0    avss   avss  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ lvt for low Ron
xq30     c30    bb0    avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, parks open plate
xc31     c31    n3     c31    avss  sky130_fd_pr__nfet_01v8      w=0.84   l=0.46  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ 2x unit, MIM too coarse
xw31     c31    bb1    avss   avss  sky130_fd_pr__nfet_01v8_lvt  w=0.84   l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ lvt for low Ron
xq31     c31    bb1    avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, parks open plate
xc32     c32    n3     c32    avss  sky130_fd_pr__nfet_01v8      w=1.68   l=0.46  ad=0.4872 as=0.4872 pd=3.94   ps=3.94    $ 4x unit, MIM too coarse
xw32     c32    bb2    avss   avss  sky130_fd_pr__nfet_01v8_lvt  w=1.68   l=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94    $ lvt for low Ron
xq32     c32    bb2    avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, parks open plate
xc33     c33    n3     c33    avss  sky130_fd_pr__nfet_01v8      w=3.36   l=0.46  ad=0.9744 as=0.9744 pd=7.3    ps=7.3     $ 8x unit, MIM too coarse
xw33     c33    bb3    avss   avss  sky130_fd_pr__nfet_01v8_lvt  w=3.36   l=0.15  ad=0.9744 as=0.9744 pd=7.3    ps=7.3     $ lvt for low Ron
xq33     c33    bb3    avdd   avdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ min, parks open plate

* -----------------------------------------------------------------------------
* Taps
* -----------------------------------------------------------------------------
xt1p     t1     n1     avdd   avdd  sky130_fd_pr__pfet_01v8      w=2      l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ restores full swing
xt1n     t1     n1     avss   avss  sky130_fd_pr__nfet_01v8      w=1      l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ restores full swing
xt2p     t2     n2     avdd   avdd  sky130_fd_pr__pfet_01v8      w=2      l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ restores full swing
xt2n     t2     n2     avss   avss  sky130_fd_pr__nfet_01v8      w=1      l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ restores full swing
xt3p     out    n3     avdd   avdd  sky130_fd_pr__pfet_01v8      w=2      l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ restores full swing
xt3n     out    n3     avss   avss  sky130_fd_pr__nfet_01v8      w=1      l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ restores full swing

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_n1      n1      avss   3f
cw_n2      n2      avss   3f
cw_n3      n3      avss   3f
cw_out     out     avss   4f
cw_t1      t1      avss   1f
cw_t2      t2      avss   1f
cw_pd      pd      avss   2f
cw_nd      nd      avss   3f
cw_pb      pb      avss   3f
cw_vctrl   vctrl   avss   2f
cw_floor   floor   avss   2f
cw_bsd     bsd     avss   1f
cw_bsm     bsm     avss   2f
cw_delay   delay   avss   2f
cw_bypass  bypass  avss   1f
cw_bypassb bypassb avss   1f
* Stack nodes are shared diffusion between segments, with almost no wire.
cw_nds1    nds1    avss   0.2f
cw_nds2    nds2    avss   0.2f
cw_nds3    nds3    avss   0.2f
cw_nds4    nds4    avss   0.2f
cw_nds5    nds5    avss   0.2f
cw_nds6    nds6    avss   0.2f
cw_nds7    nds7    avss   0.2f
cw_nps1    nps1    avss   0.2f
cw_nps2    nps2    avss   0.2f
cw_nps3    nps3    avss   0.2f
cw_nps4    nps4    avss   0.2f
cw_nps5    nps5    avss   0.2f
cw_nps6    nps6    avss   0.2f
cw_nps7    nps7    avss   0.2f

.ends vco
