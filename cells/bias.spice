* =============================================================================
* bias.spice      Beta-multiplier bias, pump reference and mid-rail buffer
* =============================================================================

.subckt bias en ibias_cp ibias_vco ibias_mon ibias_cmp vmid avdd avss

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
xen_p  enb en avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic inverter
xen_n  enb en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic inverter
xoff_p pgate en  avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls mirrors off
xoff_n ngate enb avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls mirrors off

* -----------------------------------------------------------------------------
* Beta multiplier
* -----------------------------------------------------------------------------
xbm_n1 ngate ngate avss  avss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for output resistance
xbm_n2 pgate ngate nsrc  avss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ K = 4
xbm_p1 ngate pgate avdd  avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt for headroom
xbm_p2 pgate pgate avdd  avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt for headroom
xbm_rs nsrc  avss  avss  sky130_fd_pr__res_high_po_0p35 l=13.5                                   $ sets 10 uA at tt

* Start-up
* The pull-up is a long weak pfet so that its standing current is under 1 uA.
xsu_p   start enb   avdd  avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up
xsu_dn  start ngate avss  avss sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ overrides pull-up once running
xsu_off start enb   avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds start-up off when disabled
xsu_inj pgate start ngate avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ kicks the loop off zero

* -----------------------------------------------------------------------------
* Resistor taps
* -----------------------------------------------------------------------------
* The divider sets both the pump reference voltage (avdd/4) and vmid, and is
* the same resistor type as the filter, so only its ratio matters.
xdiv_sw tap4 enb  avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 % of divider
xdiv_r4 tap4 tap3 avss sky130_fd_pr__res_high_po_0p35 l=100  $ 4.5 uA standing
xdiv_r3 tap3 tap2 avss sky130_fd_pr__res_high_po_0p35 l=100  $ 4.5 uA standing
xdiv_r2 tap2 tap1 avss sky130_fd_pr__res_high_po_0p35 l=100  $ 4.5 uA standing
xdiv_r1 tap1 avss avss sky130_fd_pr__res_high_po_0p35 l=100  $ 4.5 uA standing

* -----------------------------------------------------------------------------
* Pump reference (avdd/4 across res_high_po)
* -----------------------------------------------------------------------------
xota_t  otail pgate avdd  avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 10 uA tail
xota_a  omir  tap1  otail avdd sky130_fd_pr__pfet_01v8     w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ high Vt lifts the output range
xota_b  odrv  rtop  otail avdd sky130_fd_pr__pfet_01v8     w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ high Vt lifts the output range
xota_ma omir  omir  avss  avss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for gain
xota_mb odrv  omir  avss  avss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for gain
xota_of odrv  enb   avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off when disabled
xota_cc odrv  avss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                         $ dominant pole
xref_n  rdiode odrv rtop  avss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt keeps its gate in OTA range
xref_r1 rtop  rmid1 avss sky130_fd_pr__res_high_po_0p35 l=14.4  $ filter resistor type and width
xref_r2 rmid1 rmid2 avss sky130_fd_pr__res_high_po_0p35 l=14.4  $ filter resistor type and width
xref_r3 rmid2 avss  avss sky130_fd_pr__res_high_po_0p35 l=14.4  $ filter resistor type and width
xref_p  rdiode rdiode avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt for headroom
xref_of rdiode en    avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off when disabled

* -----------------------------------------------------------------------------
* Output mirrors
* -----------------------------------------------------------------------------
xout_cp  ibias_cp  rdiode avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 10 uA, 1:1
xout_vco ibias_vco pgate  avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 10 uA, 1:1
xout_mon ibias_mon pgate  avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 20 uA, 2:1
xout_cmp ibias_cmp pgate  avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 10 uA, 1:1

* -----------------------------------------------------------------------------
* Mid-rail buffer
* -----------------------------------------------------------------------------
* Class-AB diamond follower. Its quiescent current is small, but either output
* device turns hard on for a large error, which pulls the filter to vmid fast.
xmb_ps  nup   pgate avdd  avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 uA level shift
xmb_pf  avss  tap2  nup   avdd sky130_fd_pr__pfet_01v8_lvt w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input follower
xmb_ns  ndown ngate avss  avss sky130_fd_pr__nfet_01v8     w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ 2.5 uA level shift
xmb_nf  avdd  tap2  ndown avss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input follower
xmb_no  avdd  nup   vmid  avss sky130_fd_pr__nfet_01v8_lvt w=16  l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ slews 25 pF in 200 ns
xmb_po  avss  ndown vmid  avdd sky130_fd_pr__pfet_01v8_lvt w=32  l=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6  $ 2x nfet for mobility

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_pgate     pgate     avss 5f
cw_ngate     ngate     avss 3f
cw_rdiode    rdiode    avss 3f
cw_vmid      vmid      avss 10f
cw_ibias_cp  ibias_cp  avss 10f
cw_ibias_vco ibias_vco avss 10f
cw_ibias_mon ibias_mon avss 10f
cw_ibias_cmp ibias_cmp avss 10f

.ends bias
