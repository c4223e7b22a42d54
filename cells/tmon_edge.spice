* =============================================================================
* tmon_edge.spice   Monitor timing, delay line and discharge gate
* =============================================================================

.subckt tmon_edge ref fb zero swap preset bit idelay charge discharge latch strobe swapr
+ presetr dvdd dvss avss

* -----------------------------------------------------------------------------
* Zero-reading mux
* -----------------------------------------------------------------------------
* A dummy mux takes whichever input the zero mux leaves, so each input drives
* one conducting leg into an equal node in both modes. A load that changed
* with the mode would move the reference buffer's edges, and with them the
* discharge window, only in the zero reading, which cannot remove it. zero is
* buffered to zeroi for the same reason: a leg whose gate is held by a weaker
* driver bootstraps further on, and the two legs must switch alike.
xzinv_p    zerob    zero     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xzinv_n    zerob    zero     dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xzbuf_p    zeroi    zerob    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ as zinv, so both leg gates see one drive
xzbuf_n    zeroi    zerob    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ as zinv, so both leg gates see one drive
xtref_n    fsel     zeroi    ref      dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ 2x min, less leg delay and mismatch
xtref_p    fsel     zerob    ref      dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ 2x min, less leg delay and mismatch
xtfb_n     fsel     zerob    fb       dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ same as ref leg
xtfb_p     fsel     zeroi    fb       dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ same as ref leg
xfbdum_p   fbdum    fb       dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ as rb1, balances input loads
xfbdum_n   fbdum    fb       dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ as rb1, balances input loads
xtdr_n     rdum     zerob    ref      dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ as tfb, on when tref is off
xtdr_p     rdum     zeroi    ref      dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ as tfb, on when tref is off
xtdf_n     rdum     zeroi    fb       dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ as tref, on when tfb is off
xtdf_p     rdum     zerob    fb       dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ as tref, on when tfb is off
xrdum_p    rdumb    rdum     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ as db1
xrdum_n    rdumb    rdum     dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ as db1
xrdum2_p   rdumc    rdumb    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ as db4, loads rdumb as fsb
xrdum2_n   rdumc    rdumb    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ as db4, loads rdumb as fsb

* fbdum carries the gates that rib drives, so both inputs see the same
* Miller load through their first inverter
xfbla_p    fbla     fbdum    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ as rb2
xfbla_n    fbla     fbdum    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ as rb2
xfblb_p    fblb     fbdum    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ as fw_ic
xfblb_n    fblb     fbdum    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ as fw_ic
xfblc_p    fblc     fbdum    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ as the gs gate pair
xfblc_n    fblc     fbdum    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ as the gs gate pair

* -----------------------------------------------------------------------------
* Reference buffer
* -----------------------------------------------------------------------------
xrb1_p     rib      ref      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xrb1_n     rib      ref      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xrb2_p     ri       rib      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xrb2_n     ri       rib      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic

* -----------------------------------------------------------------------------
* Feedback delay, 2/5 of the reference high time
* -----------------------------------------------------------------------------
* A gate delay or an RC spreads far more over the corners than the density
* range allows. The delay ramp is therefore compared with a reference ramp of
* the same current on 5/2 of the capacitance, run over the reference high time
* from 20 to 30 ns and held through the next cycle's delay. The crossing comes
* T_high x C_dl / C_ref after the feedback edge, whatever the current and the
* capacitor corner. Both sinks stay on and are steered, so the idelay gate sees
* no step when either ramp starts or stops.
xdb1_p     fsb      fsel     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xdb1_n     fsb      fsel     dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xdb4_p     fsc      fsb      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic, fsb sees one gate pair
xdb4_n     fsc      fsb      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic, fsb sees one gate pair
xdb5_p     fscb     fsc      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xdb5_n     fscb     fsc      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic

* ramp hold flop
* The divider's feedback pulse is one clk2 period, 3.33 ns at N = 24, which
* ends before the ramp crosses. The ramp therefore starts on fsel's rising
* edge and runs until win or presetr clears it, whatever fsel does after, as
* it ran with a 10 ns pulse. The second feedback edge of a cycle falls inside
* win and is lost.
xhr_pa     hr_s     win      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xhr_pb     hrstb    presetr  hr_s     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xhr_na     hrstb    win      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xhr_nb     hrstb    presetr  dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xhr_i_p    hrst     hrstb    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xhr_i_n    hrst     hrstb    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xhd_pu     hd_m1    fsc      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ master open while fsel low, D = 1
xhd_g1_pa  hd_m2    hd_m1    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xhd_g1_pb  hd_m2    hrstb    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xhd_g1_na  hd_m2    hd_m1    hd_g1_s  dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xhd_g1_nb  hd_g1_s  hrstb    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xhd_i2_p   hd_m3    hd_m2    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper
xhd_i2_n   hd_m3    hd_m2    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xhd_t2_n   hd_m1    fsc      hd_m3    dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xhd_t2_p   hd_m1    fscb     hd_m3    dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper
xhd_t3_n   hd_s1    fsc      hd_m2    dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xhd_t3_p   hd_s1    fscb     hd_m2    dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xhd_g2_pa  hd_g2_s  hd_s1    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xhd_g2_pb  fsd      hrst     hd_g2_s  dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xhd_g2_na  fsd      hd_s1    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xhd_g2_nb  fsd      hrst     dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xdb3_p     fsdb     fsd      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xdb3_n     fsdb     fsd      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xhd_t4_n   hd_s1    fscb     fsdb     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xhd_t4_p   hd_s1    fsc      fsdb     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper

* delay ramp
* dx is precharged in the reference ramp's window, by a like device on the
* same gate, and then floats until its ramp starts. Both ramps thereby leave
* dvdd on the same edge, because a dvdd difference between two releases moved
* the crossing by 13 ps per mV.
xdl_in     idelay   idelay   avss     avss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ own 10 uA diode, isolated from pump
xdl_cs     dxs      idelay   avss     avss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1:1, 10 uA, as xrc_cs
xdl_sw     dx       fsd      dxs      avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ steering, as xrc_sw
xdl_sd     dvdd     fsdb     dxs      avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ steering, as xrc_sd
xdl_p      dx       rpreb    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ precharge, as xrc_p
xdl_c1     dx       avss     sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1  $ unit, 52 fF
xdl_c2     dx       avss     sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1  $ unit, 52 fF

* reference ramp windows: ramp while ri and (win or presetr), 20 to 30 ns,
* precharge while rin and (half or preset), 10 to 20 ns. Under preset the pair
* runs every reference period. preset falls 10 ns before presetr, so the last
* ramp before the first cycle is left unprecharged and the first cycle finds
* a level made in the same way as every later one.
xrw_ip     rin      ri       dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xrw_in     rin      ri       dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xrw_pa     rpreb    rin      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xrw_pb     rw_s     half     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xrw_pc     rpreb    preset   rw_s     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xrw_na     rpreb    rin      rw_n     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xrw_nb     rw_n     half     dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xrw_nc     rw_n     preset   dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xrr_pa     rrampb   ri       dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xrr_pb     rr_s     win      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xrr_pc     rrampb   presetr  rr_s     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xrr_na     rrampb   ri       rr_n     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xrr_nb     rr_n     win      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xrr_nc     rr_n     presetr  dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xrr_ip     rramp    rrampb   dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xrr_in     rramp    rrampb   dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic

* reference ramp
xrc_cs     vhs      idelay   avss     avss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1:1, 10 uA, as xdl_cs
xrc_sw     vh       rramp    vhs      avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ steering, as xdl_sw
xrc_sd     dvdd     rrampb   vhs      avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ steering, as xdl_sd
xrc_p      vh       rpreb    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ precharge, as xdl_p
xrc_c1     vh       avss     sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1  $ unit, 52 fF
xrc_c2     vh       avss     sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1  $ unit, 52 fF
xrc_c3     vh       avss     sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1  $ unit, 52 fF
xrc_c4     vh       avss     sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1  $ unit, 52 fF
xrc_c5     vh       avss     sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1  $ unit, 52 fF

* crossing comparator, fbd rises when dx falls below vh
xdc_t      dct      idelay   avss     avss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 10 uA tail
xdc_a      dca      vh       dct      avss  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ equal loads on both ramps
xdc_b      dco      dx       dct      avss  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ equal loads on both ramps
xdc_la     dca      dca      dvdd     dvdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, headroom at ss and -40 C
xdc_lb     dco      dca      dvdd     dvdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, headroom at ss and -40 C
xdl1_p     dy       dco      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xdl1_n     dy       dco      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xdl2_p     fbd      dy       dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xdl2_n     fbd      dy       dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic

* -----------------------------------------------------------------------------
* Preset retiming
* -----------------------------------------------------------------------------
* The logic releases preset just after a rising reference edge, which races
* the half flop. This latch is open while the reference is low, so presetr
* falls on the next falling edge, 10 ns from any rising one. It rises at once.
xpinv_p    presetb  preset   dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xpinv_n    presetb  preset   dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xpl_tn     pl       fw_c     presetb  dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xpl_tp     pl       fw_cb    presetb  dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xpl_g_pa   presetr  pl       dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xpl_g_pb   presetr  presetb  dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xpl_g_na   presetr  pl       pl_s     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xpl_g_nb   pl_s     presetb  dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xpl_i_p    presetrb presetr  dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xpl_i_n    presetrb presetr  dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xpl_kn     pl       fw_cb    presetrb dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xpl_kp     pl       fw_c     presetrb dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper

* -----------------------------------------------------------------------------
* Reference halved
* -----------------------------------------------------------------------------
* presetr resets this flop. The first rising reference edge after it falls
* opens a cycle.
xfh_ic_p   fh_cb    ri       dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xfh_ic_n   fh_cb    ri       dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfh_icc_p  fh_c     fh_cb    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xfh_icc_n  fh_c     fh_cb    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfh_t1_n   fh_m1    fh_cb    halfb    dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfh_t1_p   fh_m1    fh_c     halfb    dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xfh_g1_pa  fh_m2    fh_m1    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xfh_g1_pb  fh_m2    presetrb dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xfh_g1_na  fh_m2    fh_m1    fh_g1_s  dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xfh_g1_nb  fh_g1_s  presetrb dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xfh_i2_p   fh_m3    fh_m2    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper
xfh_i2_n   fh_m3    fh_m2    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xfh_t2_n   fh_m1    fh_c     fh_m3    dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xfh_t2_p   fh_m1    fh_cb    fh_m3    dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper
xfh_t3_n   fh_s1    fh_c     fh_m2    dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfh_t3_p   fh_s1    fh_cb    fh_m2    dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xfh_g2_pa  fh_g2_s  fh_s1    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xfh_g2_pb  half     presetr  fh_g2_s  dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xfh_g2_na  half     fh_s1    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfh_g2_nb  half     presetr  dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfh_i4_p   halfb    half     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xfh_i4_n   halfb    half     dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfh_t4_n   fh_s1    fh_cb    halfb    dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xfh_t4_p   fh_s1    fh_c     halfb    dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper

* -----------------------------------------------------------------------------
* Charge stop
* -----------------------------------------------------------------------------
* Set by the crossing and cleared while half is low, so stop holds from the
* crossing until the cycle's second half.
xst1_pa    st1_s    stop     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xst1_pb    stopb    fbd      st1_s    dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xst1_na    stopb    fbd      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xst1_nb    stopb    stop     dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xst2_pa    st2_s    halfb    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xst2_pb    stop     stopb    st2_s    dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xst2_na    stop     stopb    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xst2_nb    stop     halfb    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic

* -----------------------------------------------------------------------------
* Discharge window
* -----------------------------------------------------------------------------
* Sampled on the falling reference edge, so that both discharge edges come
* from the reference and the pulse is exactly its high time.
* presetr clears win, so a bit left set at power-up cannot discharge the
* integrator while it is preset.
xfw_ic_p   fw_cb    rib      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xfw_ic_n   fw_cb    rib      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfw_icc_p  fw_c     fw_cb    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xfw_icc_n  fw_c     fw_cb    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfw_t1_n   fw_m1    fw_cb    half     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfw_t1_p   fw_m1    fw_c     half     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xfw_g1_p   fw_m2    fw_m1    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xfw_g1_n   fw_m2    fw_m1    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfw_i2_p   fw_m3    fw_m2    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper
xfw_i2_n   fw_m3    fw_m2    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xfw_t2_n   fw_m1    fw_c     fw_m3    dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xfw_t2_p   fw_m1    fw_cb    fw_m3    dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper
xfw_t3_n   fw_s1    fw_c     fw_m2    dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfw_t3_p   fw_s1    fw_cb    fw_m2    dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xfw_g2_pa  fw_g2_s  fw_s1    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xfw_g2_pb  win      presetr  fw_g2_s  dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xfw_g2_na  win      fw_s1    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfw_g2_nb  win      presetr  dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfw_i4_p   winb     win      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xfw_i4_n   winb     win      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xfw_t4_n   fw_s1    fw_cb    winb     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xfw_t4_p   fw_s1    fw_c     winb     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper

* -----------------------------------------------------------------------------
* Swap retiming
* -----------------------------------------------------------------------------
* The pump and comparator may only change sense between the end of the
* discharge and the next cycle (30 to 40 ns). This latch is open while both
* half and win are low, so swapr follows swap just after win falls.
xsw_en_pa  swen_s   half     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xsw_en_pb  swen     win      swen_s   dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xsw_en_na  swen     half     dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xsw_en_nb  swen     win      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xsw_eb_p   swenb    swen     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xsw_eb_n   swenb    swen     dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xsw_in_p   swapib   swap     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xsw_in_n   swapib   swap     dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xsw_tn     sm       swen     swapib   dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xsw_tp     sm       swenb    swapib   dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xsw_g_pa   sw_g_s   sm       dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xsw_g_pb   swapr    presetr  sw_g_s   dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xsw_g_na   swapr    sm       dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xsw_g_nb   swapr    presetr  dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xsw_k_p    swk      swapr    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xsw_k_n    swk      swapr    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xsw_kn     sm       swenb    swk      dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xsw_kp     sm       swen     swk      dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper

* -----------------------------------------------------------------------------
* Swap kick
* -----------------------------------------------------------------------------
* At the swap the integrator state lies one discharge packet below its new
* range. kick fires the pump's new discharge side from swapr rising to the
* next cycle opening (about 9.5 ns), which moves the state into that range.
* km holds swapr as it was during the last half-high time.
xkm_tn     km       half     swk      dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xkm_tp     km       halfb    swk      dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xkm_i1_p   kmb      km       dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper
xkm_i1_n   kmb      km       dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xkm_i2_p   kmk      kmb      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper
xkm_i2_n   kmk      kmb      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xkm_kn     km       halfb    kmk      dvss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper
xkm_kp     km       half     kmk      dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ keeper
xkk_pa     kickb    swapr    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xkk_pb     kickb    km       dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xkk_na     kickb    swapr    kk_s     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xkk_nb     kk_s     km       dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series

* -----------------------------------------------------------------------------
* Output gates
* -----------------------------------------------------------------------------
xgc_pa     chgb     half     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xgc_pb     chgb     stopb    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xgc_na     chgb     half     gc_s     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xgc_nb     gc_s     stopb    dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xoc_p      charge   chgb     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ drives pump mux
xoc_n      charge   chgb     dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ drives pump mux
xgs_pa     strb     half     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xgs_pb     strb     rib      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xgs_na     strb     half     gs_s     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xgs_nb     gs_s     rib      dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xos_p      latch    strb     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ drives latch clock
xos_n      latch    strb     dvss     dvss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ drives latch clock
xgd_pa     disb     bit      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xgd_pb     disb     ri       dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xgd_pc     disb     win      dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xgd_na     disb     bit      gd_s1    dvss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1   ps=3.1   $ three in series
xgd_nb     gd_s1    ri       gd_s2    dvss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1   ps=3.1   $ three in series
xgd_nc     gd_s2    win      dvss     dvss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1   ps=3.1   $ three in series
xod_pa     discharge disb     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ drives pump mux
xod_pb     discharge kickb    dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ drives pump mux
xod_na     discharge disb     od_s     dvss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xod_nb     od_s     kickb    dvss     dvss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series

* The logic samples strobe on the rising reference edge in the middle of
* win (10 to 30 ns), with 10 ns of margin either side.
xost_p     strobe   winb     dvdd     dvdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ drives logic input and wire
xost_n     strobe   winb     dvss     dvss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ drives logic input and wire

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_fsel    fsel     dvss     1f
cw_fsb     fsb      dvss     0.5f  $ as cw_rdumb
cw_fsc     fsc      dvss     1f
cw_fscb    fscb     dvss     0.5f
cw_hrstb   hrstb    dvss     0.5f
cw_hrst    hrst     dvss     0.5f
cw_hd_m1   hd_m1    dvss     0.5f
cw_hd_m2   hd_m2    dvss     0.5f
cw_hd_s1   hd_s1    dvss     0.5f
cw_fsd     fsd      dvss     1f
cw_zeroi   zeroi    dvss     1f   $ as zerob
cw_zerob   zerob    dvss     1f
cw_rdum    rdum     dvss     1f   $ as cw_fsel
cw_rdumb   rdumb    dvss     0.5f  $ as cw_fsb
cw_rdumc   rdumc    dvss     1f    $ as cw_fsc
cw_fbdum   fbdum    dvss     2f   $ as cw_rib
cw_fbla    fbla     dvss     0.5f
cw_fblb    fblb     dvss     0.5f
cw_fblc    fblc     dvss     0.5f
cw_ri      ri       dvss     2f
cw_rib     rib      dvss     2f
cw_dx      dx       avss     1f   $ as cw_vh
cw_vh      vh       avss     1f   $ as cw_dx
cw_dco     dco      dvss     0.5f
cw_rramp   rramp    dvss     0.5f
cw_rrampb  rrampb   dvss     0.5f
cw_rin     rin      dvss     0.5f
cw_rpreb   rpreb    dvss     0.5f
cw_fbd     fbd      dvss     1f
cw_half    half     dvss     2f
cw_charge  charge   dvss     3f   $ to pump, about 20 um
cw_disch   discharge dvss    3f   $ to pump, about 20 um
cw_latch   latch    dvss     2f   $ to comparator cell edge
cw_strobe  strobe   dvss     4f   $ to logic
cw_pl      pl       dvss     0.5f
cw_presetr presetr  dvss     1f
cw_prb     presetrb dvss     1f
cw_swen    swen     dvss     0.5f
cw_swenb   swenb    dvss     0.5f
cw_swapib  swapib   dvss     0.5f
cw_sm      sm       dvss     0.5f
cw_swapr   swapr    dvss     1f
cw_swk     swk      dvss     1f
cw_km      km       dvss     0.5f
cw_kmb     kmb      dvss     0.5f
cw_kmk     kmk      dvss     0.5f
cw_kickb   kickb    dvss     0.5f

.ends tmon_edge
