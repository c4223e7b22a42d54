* =============================================================================
* cp.spice      Current-steering charge pump with offset trim
* =============================================================================

.subckt cp up upb dn dnb en icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3 trim4
+ trim5 trim6 vctrl ibias avdd avss

* -----------------------------------------------------------------------------
* Control inverters
* -----------------------------------------------------------------------------
xen_p     enb     en      avdd    avdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ logic inverter
xen_n     enb     en      avss    avss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ logic inverter
xicp0_p   icpb0   icp0    avdd    avdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ logic inverter
xicp0_n   icpb0   icp0    avss    avss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ logic inverter
xicp1_p   icpb1   icp1    avdd    avdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ logic inverter
xicp1_n   icpb1   icp1    avss    avss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ logic inverter
xicp2_p   icpb2   icp2    avdd    avdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ logic inverter
xicp2_n   icpb2   icp2    avss    avss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ logic inverter
xicp3_p   icpb3   icp3    avdd    avdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ logic inverter
xicp3_n   icpb3   icp3    avss    avss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ logic inverter
xtrim0_p  trimb0  trim0   avdd    avdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ logic inverter
xtrim0_n  trimb0  trim0   avss    avss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ logic inverter
xtrim1_p  trimb1  trim1   avdd    avdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ logic inverter
xtrim1_n  trimb1  trim1   avss    avss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ logic inverter
xtrim2_p  trimb2  trim2   avdd    avdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ logic inverter
xtrim2_n  trimb2  trim2   avss    avss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ logic inverter
xtrim3_p  trimb3  trim3   avdd    avdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ logic inverter
xtrim3_n  trimb3  trim3   avss    avss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ logic inverter
xtrim4_p  trimb4  trim4   avdd    avdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ logic inverter
xtrim4_n  trimb4  trim4   avss    avss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ logic inverter
xtrim5_p  trimb5  trim5   avdd    avdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ logic inverter
xtrim5_n  trimb5  trim5   avss    avss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ logic inverter
xtrim6_p  trimb6  trim6   avdd    avdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ logic inverter
xtrim6_n  trimb6  trim6   avss    avss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ logic inverter

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
xb_diode  ibias   ibias   bsrc    avss  sky130_fd_pr__nfet_01v8  w=24    l=3    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ 10 uA unit
xb_dsw    bsrc    avdd    avss    avss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matches array switch drop
xb_off    ibias   enb     avss    avss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ pump off when disabled
xb_feed   pdiode  ibias   fsrc    avss  sky130_fd_pr__nfet_01v8  w=24    l=3    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ 10 uA into pfet diode
xb_fsw    fsrc    avdd    avss    avss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matches array switch drop
xb_pdiode pdiode  pdiode  psw     avdd  sky130_fd_pr__pfet_01v8_lvt w=36    l=3    ad=10.44  as=10.44  pd=72.58  ps=72.58  $ lvt for 0.45 V headroom
xb_psw    psw     avss    avdd    avdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matches array switch drop
xb_poff   pdiode  en      avdd    avdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ pump off when disabled

* -----------------------------------------------------------------------------
* Current arrays
* -----------------------------------------------------------------------------
xsink0    nsink   ibias   nsw0    avss  sky130_fd_pr__nfet_01v8  w=24    l=3    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ 10 uA, long L for match
xsinksw0  nsw0    icp0    avss    avss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ code switch
xsink1    nsink   ibias   nsw1    avss  sky130_fd_pr__nfet_01v8  w=48    l=3    ad=13.92  as=13.92  pd=96.58  ps=96.58  $ 20 uA, long L for match
xsinksw1  nsw1    icp1    avss    avss  sky130_fd_pr__nfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ code switch
xsink2    nsink   ibias   nsw2    avss  sky130_fd_pr__nfet_01v8  w=96    l=3    ad=27.84  as=27.84  pd=192.58 ps=192.58 $ 40 uA, long L for match
xsinksw2  nsw2    icp2    avss    avss  sky130_fd_pr__nfet_01v8  w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ code switch
xsink3    nsink   ibias   nsw3    avss  sky130_fd_pr__nfet_01v8  w=192   l=3    ad=55.68  as=55.68  pd=384.58 ps=384.58 $ 80 uA, long L for match
xsinksw3  nsw3    icp3    avss    avss  sky130_fd_pr__nfet_01v8  w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ code switch
xsrc0     psrc    pdiode  psw0    avdd  sky130_fd_pr__pfet_01v8_lvt w=35.5  l=3    ad=10.295 as=10.295 pd=71.58  ps=71.58  $ 10 uA, long L for match
xsrcsw0   psw0    icpb0   avdd    avdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ code switch
xsrc1     psrc    pdiode  psw1    avdd  sky130_fd_pr__pfet_01v8_lvt w=71    l=3    ad=20.59  as=20.59  pd=142.58 ps=142.58 $ 20 uA, long L for match
xsrcsw1   psw1    icpb1   avdd    avdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ code switch
xsrc2     psrc    pdiode  psw2    avdd  sky130_fd_pr__pfet_01v8_lvt w=142   l=3    ad=41.18  as=41.18  pd=284.58 ps=284.58 $ 40 uA, long L for match
xsrcsw2   psw2    icpb2   avdd    avdd  sky130_fd_pr__pfet_01v8  w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ code switch
xsrc3     psrc    pdiode  psw3    avdd  sky130_fd_pr__pfet_01v8_lvt w=284   l=3    ad=82.36  as=82.36  pd=568.58 ps=568.58 $ 80 uA, long L for match
xsrcsw3   psw3    icpb3   avdd    avdd  sky130_fd_pr__pfet_01v8  w=32    l=0.15 ad=9.28   as=9.28   pd=64.58  ps=64.58  $ code switch

* -----------------------------------------------------------------------------
* Steering switches
* -----------------------------------------------------------------------------
xup       vctrl   upb     psrc    avdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ min L for speed
xupdummy  dummy   up      psrc    avdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ min L for speed
xdn       vctrl   dn      nsink   avss  sky130_fd_pr__nfet_01v8  w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ min L for speed
xdndummy  dummy   dnb     nsink   avss  sky130_fd_pr__nfet_01v8  w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ min L for speed

* -----------------------------------------------------------------------------
* Dummy-branch buffer
* -----------------------------------------------------------------------------
xota_tail otail   ibias   tsrc    avss  sky130_fd_pr__nfet_01v8  w=48    l=3    ad=13.92  as=13.92  pd=96.58  ps=96.58  $ 20 uA tail
xota_tsw  tsrc    avdd    avss    avss  sky130_fd_pr__nfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matches array switch drop
xota_inp  omir    vctrl   otail   avss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58  $ lvt for low common mode
xota_inn  dummy   dummy   otail   avss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58  $ lvt for low common mode
xota_mir  omir    omir    avdd    avdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror load
xota_out  dummy   omir    avdd    avdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror load
xota_cd   dummy   avss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22                  $ absorbs one-sided pulses

* -----------------------------------------------------------------------------
* Offset trim
* -----------------------------------------------------------------------------
* Every trim device is a number of equal units in parallel. The kit shifts the
* threshold of a narrow device away from that of a wide one, which in weak
* inversion made bit 0 weigh 1.8 units and broke monotonicity at the carry into
* bit 6. Each leg is a self-cascode, so the unit devices in the references and
* in the outputs see the same drain voltage whatever vctrl is. m sets the
* number of units, and mult gives the kit's mismatch model the same count.
* The source units are standard-threshold pfets. As lvt devices they ran so
* far into weak inversion at ff and 125 C that the diode's cascode had only
* 57 mV across it, and code 0 left 2.6 units in the filter.

* Reference, about Icp/88, so the unit tracks Icp and its code
xtref0    trd     ibias   trsw0   avss  sky130_fd_pr__nfet_01v8      w=1     l=9    ad=0.29   as=0.29   pd=2.58  ps=2.58  m=1   mult=1   $ long unit, matches the fixed sink
xtrefsw0  trsw0   icp0    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtref1    trd     ibias   trsw1   avss  sky130_fd_pr__nfet_01v8      w=1     l=9    ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2   mult=2   $ long unit, matches the fixed sink
xtrefsw1  trsw1   icp1    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtref2    trd     ibias   trsw2   avss  sky130_fd_pr__nfet_01v8      w=1     l=9    ad=0.29   as=0.29   pd=2.58  ps=2.58  m=4   mult=4   $ long unit, matches the fixed sink
xtrefsw2  trsw2   icp2    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtref3    trd     ibias   trsw3   avss  sky130_fd_pr__nfet_01v8      w=1     l=9    ad=0.29   as=0.29   pd=2.58  ps=2.58  m=8   mult=8   $ long unit, matches the fixed sink
xtrefsw3  trsw3   icp3    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtrefc    tref    ibias   trd     avss  sky130_fd_pr__nfet_01v8      w=22.4  l=4    ad=6.5    as=6.5    pd=45.4  ps=45.4                   $ cascode, 4x the units' W/L at code 15
xtdiode   tda     tref    avdd    avdd  sky130_fd_pr__pfet_01v8      w=2     l=8    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=64  mult=64  $ 64 units
xtdiodec  tref    tref    tda     avdd  sky130_fd_pr__pfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=64  mult=64  $ cascode, 8x the unit's W/L

* Source bits
* Each bit is steered to vctrl or to the dummy node, which the buffer holds at
* vctrl. An off bit then leaks nothing into the filter, where a bare switch
* leaked several units at ff and 125 C.
xtbit0    ta0     tref    avdd    avdd  sky130_fd_pr__pfet_01v8      w=2     l=8    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=1   mult=1   $ 1 unit
xtbitc0   tb0     tref    ta0     avdd  sky130_fd_pr__pfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=1   mult=1   $ cascode
xtbitsw0  vctrl   trimb0  tb0     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch
xtbitdp0  dummy   trim0   tb0     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch
xtbit1    ta1     tref    avdd    avdd  sky130_fd_pr__pfet_01v8      w=2     l=8    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2   mult=2   $ 2 units
xtbitc1   tb1     tref    ta1     avdd  sky130_fd_pr__pfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2   mult=2   $ cascode
xtbitsw1  vctrl   trimb1  tb1     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch
xtbitdp1  dummy   trim1   tb1     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch
xtbit2    ta2     tref    avdd    avdd  sky130_fd_pr__pfet_01v8      w=2     l=8    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=4   mult=4   $ 4 units
xtbitc2   tb2     tref    ta2     avdd  sky130_fd_pr__pfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=4   mult=4   $ cascode
xtbitsw2  vctrl   trimb2  tb2     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch
xtbitdp2  dummy   trim2   tb2     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch
xtbit3    ta3     tref    avdd    avdd  sky130_fd_pr__pfet_01v8      w=2     l=8    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=8   mult=8   $ 8 units
xtbitc3   tb3     tref    ta3     avdd  sky130_fd_pr__pfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=8   mult=8   $ cascode
xtbitsw3  vctrl   trimb3  tb3     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch
xtbitdp3  dummy   trim3   tb3     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch
xtbit4    ta4     tref    avdd    avdd  sky130_fd_pr__pfet_01v8      w=2     l=8    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=16  mult=16  $ 16 units
xtbitc4   tb4     tref    ta4     avdd  sky130_fd_pr__pfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=16  mult=16  $ cascode
xtbitsw4  vctrl   trimb4  tb4     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch
xtbitdp4  dummy   trim4   tb4     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch
xtbit5    ta5     tref    avdd    avdd  sky130_fd_pr__pfet_01v8      w=2     l=8    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=32  mult=32  $ 32 units
xtbitc5   tb5     tref    ta5     avdd  sky130_fd_pr__pfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=32  mult=32  $ cascode
xtbitsw5  vctrl   trimb5  tb5     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch
xtbitdp5  dummy   trim5   tb5     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch
xtbit6    ta6     tref    avdd    avdd  sky130_fd_pr__pfet_01v8      w=2     l=8    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=64  mult=64  $ 64 units, on for trim6 low
xtbitc6   tb6     tref    ta6     avdd  sky130_fd_pr__pfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=64  mult=64  $ cascode
xtbitsw6  vctrl   trim6   tb6     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch
xtbitdp6  dummy   trimb6  tb6     avdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ min switch

* Fixed sink
* 64 units against the source array, so the code reads as two's complement
* with trim6 inverted.
xtsink0   tsd     ibias   tssw0   avss  sky130_fd_pr__nfet_01v8      w=1     l=9    ad=0.29   as=0.29   pd=2.58  ps=2.58  m=1   mult=1   $ copy of trim reference
xtsinksw0 tssw0   icp0    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtsink1   tsd     ibias   tssw1   avss  sky130_fd_pr__nfet_01v8      w=1     l=9    ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2   mult=2   $ copy of trim reference
xtsinksw1 tssw1   icp1    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtsink2   tsd     ibias   tssw2   avss  sky130_fd_pr__nfet_01v8      w=1     l=9    ad=0.29   as=0.29   pd=2.58  ps=2.58  m=4   mult=4   $ copy of trim reference
xtsinksw2 tssw2   icp2    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtsink3   tsd     ibias   tssw3   avss  sky130_fd_pr__nfet_01v8      w=1     l=9    ad=0.29   as=0.29   pd=2.58  ps=2.58  m=8   mult=8   $ copy of trim reference
xtsinksw3 tssw3   icp3    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtsinkc   vctrl   ibias   tsd     avss  sky130_fd_pr__nfet_01v8      w=22.4  l=4    ad=6.5    as=6.5    pd=45.4  ps=45.4                   $ copy of reference cascode

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_psrc     psrc     avss 5f
cw_nsink    nsink    avss 5f
cw_dummy    dummy    avss 5f
cw_ibias    ibias    avss 5f
cw_pdiode   pdiode   avss 5f
cw_tref     tref     avss 3f
cw_tda      tda      avss 1f
cw_trd      trd      avss 1f
cw_tsd      tsd      avss 1f
cw_ta0      ta0      avss 0.5f
cw_ta1      ta1      avss 0.5f
cw_ta2      ta2      avss 0.5f
cw_ta3      ta3      avss 0.5f
cw_ta4      ta4      avss 0.5f
cw_ta5      ta5      avss 0.5f
cw_ta6      ta6      avss 0.5f
cw_trimb6   trimb6   avss 0.5f
cw_vctrl    vctrl    avss 10f

.ends cp
