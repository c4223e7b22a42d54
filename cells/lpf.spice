* =============================================================================
* lpf.spice      Second-order passive loop filter with hold switch
* =============================================================================

.subckt lpf vctrl vmid hold hold_up hold_down avdd avss

* -----------------------------------------------------------------------------
* Filter
* -----------------------------------------------------------------------------
xr1    vctrl zero avss sky130_fd_pr__res_high_po_0p35 l=13.3  $ 14 kOhm, zero at 0.47 MHz
xc1a   zero  avss sky130_fd_pr__cap_mim_m3_1 w=55 l=55        $ 6 pF of 24 pF
xc1b   zero  avss sky130_fd_pr__cap_mim_m3_1 w=55 l=55        $ 6 pF of 24 pF
xc1c   zero  avss sky130_fd_pr__cap_mim_m3_1 w=55 l=55        $ 6 pF of 24 pF
xc1d   zero  avss sky130_fd_pr__cap_mim_m3_1 w=55 l=55        $ 6 pF of 24 pF
xc2    vctrl avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22        $ 1 pF, pole near 12 MHz

* -----------------------------------------------------------------------------
* Hold select
* -----------------------------------------------------------------------------
* hold alone selects vmid, with hold_up or hold_down the tap 0.1 V above or
* below it. Both taps at once give their mean, which is about vmid.
xhb_p  holdb  hold      avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xhb_n  holdb  hold      avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
xub_p  upb    hold_up   avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xub_n  upb    hold_up   avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
xdb_p  downb  hold_down avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xdb_n  downb  hold_down avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter

* sel_mid = hold and not hold_up and not hold_down
xsm_p1 sm1     holdb     avdd avdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1  $ 3-stack, slow is fine
xsm_p2 sm2     hold_up   sm1  avdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1  $ 3-stack, slow is fine
xsm_p3 sel_mid hold_down sm2  avdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1  $ 3-stack, slow is fine
xsm_n1 sel_mid holdb     avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
xsm_n2 sel_mid hold_up   avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
xsm_n3 sel_mid hold_down avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic

* sel_up = hold and hold_up, sel_down = hold and hold_down
xsu_p1 su1      holdb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2-stack
xsu_p2 sel_up   upb   su1  avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2-stack
xsu_n1 sel_up   holdb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
xsu_n2 sel_up   upb   avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
xsd_p1 sd1      holdb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2-stack
xsd_p2 sel_down downb sd1  avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2-stack
xsd_n1 sel_down holdb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
xsd_n2 sel_down downb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic

* complements for the pfet switches
xmb_p  sel_midb  sel_mid  avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xmb_n  sel_midb  sel_mid  avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
xupb_p sel_upb   sel_up   avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xupb_n sel_upb   sel_up   avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
xdnb_p sel_downb sel_down avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xdnb_n sel_downb sel_down avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter

* -----------------------------------------------------------------------------
* Hold taps
* -----------------------------------------------------------------------------
* One unit above and below vmid against eight to each rail, so the taps sit
* (avdd - vmid)/9 above and vmid/9 below vmid, about 0.1 V each. The string
* carries about 30 uA, and only while hold is asserted. Short units keep the
* taps stiff, because C1's settling current also passes the mid-rail buffer.
xst_p  str_top holdb   avdd avdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ off unless held, 1 % of string
xst_n  str_bot hold    avss avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off unless held, 1 % of string
xra1   str_top ra1     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xra2   ra1     ra2     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xra3   ra2     ra3     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xra4   ra3     ra4     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xra5   ra4     ra5     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xra6   ra5     ra6     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xra7   ra6     ra7     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xra8   ra7     tap_hi  avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xrb1   tap_hi  vmid    avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xrb2   vmid    tap_lo  avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xrc1   tap_lo  rc1     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xrc2   rc1     rc2     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xrc3   rc2     rc3     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xrc4   rc3     rc4     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xrc5   rc4     rc5     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xrc6   rc5     rc6     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xrc7   rc6     rc7     avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit
xrc8   rc7     str_bot avss sky130_fd_pr__res_high_po_0p35 l=2   $ unit

* -----------------------------------------------------------------------------
* Hold switches
* -----------------------------------------------------------------------------
* C1 is tied to vmid directly as well as through vctrl, because the 14 kOhm
* resistor alone would take over 1 us to settle it. At a tap only C1 is
* switched, and vctrl follows it through the resistor.
xsv_n  vctrl sel_mid   vmid   avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only C2 on this side
xsv_p  vctrl sel_midb  vmid   avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only C2 on this side
xsz_n  zero  sel_mid   vmid   avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 300 Ohm into 24 pF
xsz_p  zero  sel_midb  vmid   avdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 300 Ohm into 24 pF
xsh_n  zero  sel_up    tap_hi avss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt, on at mid-rail when slow and cold
xsh_p  zero  sel_upb   tap_hi avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.6 ps=40.6 $ lvt at its least length, on at mid-rail when slow and cold
xsl_n  zero  sel_down  tap_lo avss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt, on at mid-rail when slow and cold
xsl_p  zero  sel_downb tap_lo avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.6 ps=40.6 $ lvt at its least length, on at mid-rail when slow and cold

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_vctrl     vctrl     avss 10f
cw_zero      zero      avss 20f
cw_holdb     holdb     avss 2f
cw_upb       upb       avss 1f
cw_downb     downb     avss 1f
cw_sel_mid   sel_mid   avss 2f
cw_sel_midb  sel_midb  avss 2f
cw_sel_up    sel_up    avss 1f
cw_sel_upb   sel_upb   avss 1f
cw_sel_down  sel_down  avss 1f
cw_sel_downb sel_downb avss 1f
cw_tap_hi    tap_hi    avss 3f
cw_tap_lo    tap_lo    avss 3f
cw_str_top   str_top   avss 1f
cw_str_bot   str_bot   avss 1f
cw_ra1       ra1       avss 0.5f
cw_ra2       ra2       avss 0.5f
cw_ra3       ra3       avss 0.5f
cw_ra4       ra4       avss 0.5f
cw_ra5       ra5       avss 0.5f
cw_ra6       ra6       avss 0.5f
cw_ra7       ra7       avss 0.5f
cw_rc1       rc1       avss 0.5f
cw_rc2       rc2       avss 0.5f
cw_rc3       rc3       avss 0.5f
cw_rc4       rc4       avss 0.5f
cw_rc5       rc5       avss 0.5f
cw_rc6       rc6       avss 0.5f
cw_rc7       rc7       avss 0.5f

.ends lpf
