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
* Every mirror device is the lower half of a self-cascode, whose upper device
* has 4x its W/L, so that each copy holds its ratio whatever its drain sees.
xb_diode  bmid    ibias   avss    avss  sky130_fd_pr__nfet_01v8     w=24     l=3    ad=6.96    as=6.96    pd=48.58   ps=48.58   $ 10 uA unit
xb_diodec ibias   ibias   bmid    avss  sky130_fd_pr__nfet_01v8     w=64     l=2    ad=18.56   as=18.56   pd=128.58  ps=128.58  $ self-cascode
xb_off    ibias   enb     avss    avss  sky130_fd_pr__nfet_01v8     w=1      l=0.15 ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pump off when disabled
xb_feed   fmid    ibias   avss    avss  sky130_fd_pr__nfet_01v8     w=24     l=3    ad=6.96    as=6.96    pd=48.58   ps=48.58   $ 10 uA into pfet diode
xb_feedc  pdiode  ibias   fmid    avss  sky130_fd_pr__nfet_01v8     w=64     l=2    ad=18.56   as=18.56   pd=128.58  ps=128.58  $ self-cascode
xb_pdiode pmid    pdiode  avdd    avdd  sky130_fd_pr__pfet_01v8_lvt w=36     l=3    ad=10.44   as=10.44   pd=72.58   ps=72.58   $ lvt for 0.45 V headroom
xb_pdiodc pdiode  pdiode  pmid    avdd  sky130_fd_pr__pfet_01v8_lvt w=96     l=2    ad=27.84   as=27.84   pd=192.58  ps=192.58  $ self-cascode
xb_poff   pdiode  en      avdd    avdd  sky130_fd_pr__pfet_01v8     w=1      l=0.15 ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pump off when disabled

* -----------------------------------------------------------------------------
* Current arrays
* -----------------------------------------------------------------------------
* The code switches sit on the drain side and feed a shared cascode, so an
* idle bit loads nothing and the bits' drains never see the steering nodes.
xsink0    nl0     ibias   avss    avss  sky130_fd_pr__nfet_01v8     w=24     l=3    ad=6.96    as=6.96    pd=48.58   ps=48.58   $ 10 uA, long L for match
xsinkc0   nd0     ibias   nl0     avss  sky130_fd_pr__nfet_01v8     w=64     l=2    ad=18.56   as=18.56   pd=128.58  ps=128.58  $ self-cascode
xsinksw0  nsum    icp0    nd0     avss  sky130_fd_pr__nfet_01v8     w=2      l=0.15 ad=0.58    as=0.58    pd=4.58    ps=4.58    $ code switch
xsink1    nl1     ibias   avss    avss  sky130_fd_pr__nfet_01v8     w=48     l=3    ad=13.92   as=13.92   pd=96.58   ps=96.58   $ 20 uA, long L for match
xsinkc1   nd1     ibias   nl1     avss  sky130_fd_pr__nfet_01v8     w=128    l=2    ad=37.12   as=37.12   pd=256.58  ps=256.58  $ self-cascode
xsinksw1  nsum    icp1    nd1     avss  sky130_fd_pr__nfet_01v8     w=4      l=0.15 ad=1.16    as=1.16    pd=8.58    ps=8.58    $ code switch
xsink2    nl2     ibias   avss    avss  sky130_fd_pr__nfet_01v8     w=96     l=3    ad=27.84   as=27.84   pd=192.58  ps=192.58  $ 40 uA, long L for match
xsinkc2   nd2     ibias   nl2     avss  sky130_fd_pr__nfet_01v8     w=256    l=2    ad=74.24   as=74.24   pd=512.58  ps=512.58  $ self-cascode
xsinksw2  nsum    icp2    nd2     avss  sky130_fd_pr__nfet_01v8     w=8      l=0.15 ad=2.32    as=2.32    pd=16.58   ps=16.58   $ code switch
xsink3    nl3     ibias   avss    avss  sky130_fd_pr__nfet_01v8     w=192    l=3    ad=55.68   as=55.68   pd=384.58  ps=384.58  $ 80 uA, long L for match
xsinkc3   nd3     ibias   nl3     avss  sky130_fd_pr__nfet_01v8     w=512    l=2    ad=148.48  as=148.48  pd=1024.58 ps=1024.58 $ self-cascode
xsinksw3  nsum    icp3    nd3     avss  sky130_fd_pr__nfet_01v8     w=16     l=0.15 ad=4.64    as=4.64    pd=32.58   ps=32.58   $ code switch
xsrc0     pl0     pdiode  avdd    avdd  sky130_fd_pr__pfet_01v8_lvt w=35.5   l=3    ad=10.295  as=10.295  pd=71.58   ps=71.58   $ 10 uA, long L for match
xsrcc0    pd0     pdiode  pl0     avdd  sky130_fd_pr__pfet_01v8_lvt w=94.67  l=2    ad=27.454  as=27.454  pd=189.92  ps=189.92  $ self-cascode
xsrcsw0   psum    icpb0   pd0     avdd  sky130_fd_pr__pfet_01v8     w=4      l=0.15 ad=1.16    as=1.16    pd=8.58    ps=8.58    $ code switch
xsrc1     pl1     pdiode  avdd    avdd  sky130_fd_pr__pfet_01v8_lvt w=71     l=3    ad=20.59   as=20.59   pd=142.58  ps=142.58  $ 20 uA, long L for match
xsrcc1    pd1     pdiode  pl1     avdd  sky130_fd_pr__pfet_01v8_lvt w=189.34 l=2    ad=54.909  as=54.909  pd=379.26  ps=379.26  $ self-cascode
xsrcsw1   psum    icpb1   pd1     avdd  sky130_fd_pr__pfet_01v8     w=8      l=0.15 ad=2.32    as=2.32    pd=16.58   ps=16.58   $ code switch
xsrc2     pl2     pdiode  avdd    avdd  sky130_fd_pr__pfet_01v8_lvt w=142    l=3    ad=41.18   as=41.18   pd=284.58  ps=284.58  $ 40 uA, long L for match
xsrcc2    pd2     pdiode  pl2     avdd  sky130_fd_pr__pfet_01v8_lvt w=378.68 l=2    ad=109.817 as=109.817 pd=757.94  ps=757.94  $ self-cascode
xsrcsw2   psum    icpb2   pd2     avdd  sky130_fd_pr__pfet_01v8     w=16     l=0.15 ad=4.64    as=4.64    pd=32.58   ps=32.58   $ code switch
xsrc3     pl3     pdiode  avdd    avdd  sky130_fd_pr__pfet_01v8_lvt w=284    l=3    ad=82.36   as=82.36   pd=568.58  ps=568.58  $ 80 uA, long L for match
xsrcc3    pd3     pdiode  pl3     avdd  sky130_fd_pr__pfet_01v8_lvt w=757.36 l=2    ad=219.634 as=219.634 pd=1515.3  ps=1515.3  $ self-cascode
xsrcsw3   psum    icpb3   pd3     avdd  sky130_fd_pr__pfet_01v8     w=32     l=0.15 ad=9.28    as=9.28    pd=64.58   ps=64.58   $ code switch

* Shared cascodes
xsinkcas  nsink   ncas    nsum    avss  sky130_fd_pr__nfet_01v8_lvt w=48     l=0.3  ad=13.92   as=13.92   pd=96.58   ps=96.58   $ holds nsum near 0.2 V
xsrccas   psrc    pcas    psum    avdd  sky130_fd_pr__pfet_01v8_lvt w=192    l=0.35 ad=55.68   as=55.68   pd=384.58  ps=384.58  $ holds psum 0.2 to 0.4 V under avdd
xb_ncasf  ncas    pdiode  avdd    avdd  sky130_fd_pr__pfet_01v8_lvt w=9      l=3    ad=2.61    as=2.61    pd=18.58   ps=18.58   $ about 2.5 uA
xb_ncasd  ncas    ncas    avss    avss  sky130_fd_pr__nfet_01v8_lvt w=1      l=4    ad=0.29    as=0.29    pd=2.58    ps=2.58    $ dense, so its Vgs clears the array
xb_pcasf  pcas    ibias   avss    avss  sky130_fd_pr__nfet_01v8     w=6      l=4    ad=1.74    as=1.74    pd=12.58   ps=12.58   $ about 2.5 uA
xb_pcasd  pcas    pcas    avdd    avdd  sky130_fd_pr__pfet_01v8_lvt w=4      l=3    ad=1.16    as=1.16    pd=8.58    ps=8.58    $ dense, so its Vsg clears the array

* -----------------------------------------------------------------------------
* Steering switches
* -----------------------------------------------------------------------------
xup       vctrl   upb     psrc    avdd  sky130_fd_pr__pfet_01v8     w=8      l=0.15 ad=2.32    as=2.32    pd=16.58   ps=16.58   $ min L for speed
xupdummy  dummy   up      psrc    avdd  sky130_fd_pr__pfet_01v8     w=8      l=0.15 ad=2.32    as=2.32    pd=16.58   ps=16.58   $ min L for speed
xdn       vctrl   dn      nsink   avss  sky130_fd_pr__nfet_01v8     w=8      l=0.15 ad=2.32    as=2.32    pd=16.58   ps=16.58   $ min L for speed
xdndummy  dummy   dnb     nsink   avss  sky130_fd_pr__nfet_01v8     w=8      l=0.15 ad=2.32    as=2.32    pd=16.58   ps=16.58   $ min L for speed

* -----------------------------------------------------------------------------
* Dummy-branch buffer
* -----------------------------------------------------------------------------
xbuf      vctrl   dummy   dummy   ibias   avdd    avss    cp_buffer
xbuf_cd   dummy   avss    sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ 0.25 pF, holds the dummy until the buffer answers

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
xtref0    trd     ibias   trsw0   avss  sky130_fd_pr__nfet_01v8      w=1     l=12   ad=0.29   as=0.29   pd=2.58  ps=2.58  m=1   mult=1   $ long unit, 12 um against the cascoded diode's higher gate
xtrefsw0  trsw0   icp0    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtref1    trd     ibias   trsw1   avss  sky130_fd_pr__nfet_01v8      w=1     l=12   ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2   mult=2   $ long unit, 12 um against the cascoded diode's higher gate
xtrefsw1  trsw1   icp1    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtref2    trd     ibias   trsw2   avss  sky130_fd_pr__nfet_01v8      w=1     l=12   ad=0.29   as=0.29   pd=2.58  ps=2.58  m=4   mult=4   $ long unit, 12 um against the cascoded diode's higher gate
xtrefsw2  trsw2   icp2    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtref3    trd     ibias   trsw3   avss  sky130_fd_pr__nfet_01v8      w=1     l=12   ad=0.29   as=0.29   pd=2.58  ps=2.58  m=8   mult=8   $ long unit, 12 um against the cascoded diode's higher gate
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
xtsink0   tsd     ibias   tssw0   avss  sky130_fd_pr__nfet_01v8      w=1     l=12   ad=0.29   as=0.29   pd=2.58  ps=2.58  m=1   mult=1   $ copy of trim reference unit
xtsinksw0 tssw0   icp0    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtsink1   tsd     ibias   tssw1   avss  sky130_fd_pr__nfet_01v8      w=1     l=12   ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2   mult=2   $ copy of trim reference unit
xtsinksw1 tssw1   icp1    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtsink2   tsd     ibias   tssw2   avss  sky130_fd_pr__nfet_01v8      w=1     l=12   ad=0.29   as=0.29   pd=2.58  ps=2.58  m=4   mult=4   $ copy of trim reference unit
xtsinksw2 tssw2   icp2    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtsink3   tsd     ibias   tssw3   avss  sky130_fd_pr__nfet_01v8      w=1     l=12   ad=0.29   as=0.29   pd=2.58  ps=2.58  m=8   mult=8   $ copy of trim reference unit
xtsinksw3 tssw3   icp3    avss    avss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42                   $ code switch
xtsinkc   vctrl   ibias   tsd     avss  sky130_fd_pr__nfet_01v8      w=22.4  l=4    ad=6.5    as=6.5    pd=45.4  ps=45.4                   $ copy of reference cascode

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_psrc      psrc      avss 5f
cw_nsink     nsink     avss 5f
cw_psum      psum      avss 5f
cw_nsum      nsum      avss 5f
cw_dummy     dummy     avss 5f
cw_ibias     ibias     avss 5f
cw_pdiode    pdiode    avss 5f
cw_ncas      ncas      avss 2f
cw_pcas      pcas      avss 2f
cw_bmid      bmid      avss 1f
cw_fmid      fmid      avss 1f
cw_pmid      pmid      avss 1f
cw_nl0       nl0       avss 1f
cw_nd0       nd0       avss 1f
cw_pl0       pl0       avss 1f
cw_pd0       pd0       avss 1f
cw_nl1       nl1       avss 1f
cw_nd1       nd1       avss 1f
cw_pl1       pl1       avss 1f
cw_pd1       pd1       avss 1f
cw_nl2       nl2       avss 1f
cw_nd2       nd2       avss 1f
cw_pl2       pl2       avss 1f
cw_pd2       pd2       avss 1f
cw_nl3       nl3       avss 1f
cw_nd3       nd3       avss 1f
cw_pl3       pl3       avss 1f
cw_pd3       pd3       avss 1f
cw_tref      tref      avss 3f
cw_tda       tda       avss 1f
cw_trd       trd       avss 1f
cw_tsd       tsd       avss 1f
cw_ta0       ta0       avss 0.5f
cw_ta1       ta1       avss 0.5f
cw_ta2       ta2       avss 0.5f
cw_ta3       ta3       avss 0.5f
cw_ta4       ta4       avss 0.5f
cw_ta5       ta5       avss 0.5f
cw_ta6       ta6       avss 0.5f
cw_trimb6    trimb6    avss 0.5f
cw_vctrl     vctrl     avss 10f

.ends cp

* -----------------------------------------------------------------------------
* Dummy buffer
* -----------------------------------------------------------------------------
* Unity-gain follower that holds the dummy node at vctrl from 0.35 V to
* vdd - 0.35 V. Complementary input pairs fold into a summing stage whose
* right branch drives a class-AB output through a translinear control (xabn,
* xabp), and whose left branch carries a replica of that control (xfn, xfp),
* so that both branches sit at the same voltages. The summing stage has no
* cascodes, because with them the cell took about twice the Newton
* iterations at each cold operating point, which every DC point of the
* benches pays.
.subckt cp_buffer inp inn out ibias avdd avss

* Bias
xbf_nb   pbuf   ibias  avss   avss  sky130_fd_pr__nfet_01v8     w=12   l=4    ad=3.48   as=3.48   pd=24.58  ps=24.58  $ about 6 uA
xbf_pd   pbuf   pbuf   avdd   avdd  sky130_fd_pr__pfet_01v8_lvt w=12   l=1    ad=3.48   as=3.48   pd=24.58  ps=24.58  $ wide, so the copies need little headroom

* Class-AB references, replicas of the control and output devices
xbs_pn   vbn2   pbuf   avdd   avdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ about 4 uA
xbs_na   vbn2   vbn2   vbn1   avss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ as xabn
xbs_nb   vbn1   vbn1   avss   avss  sky130_fd_pr__nfet_01v8_lvt w=3    l=1    ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 1/8 of xno
xbs_np   vbp2   ibias  avss   avss  sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ about 4 uA
xbs_pa   vbp2   vbp2   vbp1   avdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ as xabp
xbs_pb   vbp1   vbp1   avdd   avdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1/8 of xpo

* Input pairs
xtn      ntail  ibias  avss   avss  sky130_fd_pr__nfet_01v8     w=12   l=4    ad=3.48   as=3.48   pd=24.58  ps=24.58  $ 6 uA, well under xs5, so la never starves
xin1     la     inn    ntail  avss  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ lvt for the upper input range
xin2     gp     inp    ntail  avss  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ lvt for the upper input range
xtp      ptail  pbuf   avdd   avdd  sky130_fd_pr__pfet_01v8_lvt w=36   l=1    ad=10.44  as=10.44  pd=72.58  ps=72.58  $ 18 uA, so it can pull gp low
xip1     lb     inn    ptail  avdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ lvt for the lower input range
xip2     gn     inp    ptail  avdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ lvt for the lower input range

* Summing stage
xs5      la     pbuf   avdd   avdd  sky130_fd_pr__pfet_01v8_lvt w=24   l=1    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ 11 uA
xs6      gp     pbuf   avdd   avdd  sky130_fd_pr__pfet_01v8_lvt w=24   l=1    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ 11 uA
xm9      lb     lb     avss   avss  sky130_fd_pr__nfet_01v8_lvt w=6    l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  $ near xno density, so lb sits at gn
xm10     gn     lb     avss   avss  sky130_fd_pr__nfet_01v8_lvt w=6    l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  $ mirror

* Class-AB control and its replica
xfn      la     vbn2   lb     avss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ replica of xabn
xfp      lb     vbp2   la     avdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ replica of xabp
xabn     gp     vbn2   gn     avss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ sets the idle current
xabp     gn     vbp2   gp     avdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sets the idle current

* Output, about 30 uA idle, over 150 uA each way
xpo      out    gp     avdd   avdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=0.5  ad=9.28   as=9.28   pd=64.58  ps=64.58  $ sources Icp at vdd - 0.45 V
xno      out    gn     avss   avss  sky130_fd_pr__nfet_01v8_lvt w=24   l=1    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ sinks Icp at 0.45 V
xcc1     gp     out    sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                                    $ Miller
xcc2     gn     out    sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                                    $ Miller

* Wire loads
cw_gp     gp     avss 2f
cw_gn     gn     avss 2f
cw_la     la     avss 1f
cw_lb     lb     avss 1f
cw_ntail  ntail  avss 1f
cw_ptail  ptail  avss 1f
cw_pbuf   pbuf   avss 2f
cw_vbn2   vbn2   avss 1f
cw_vbp2   vbp2   avss 1f

.ends cp_buffer
