* =============================================================================
* tmon_comp.spice   Monitor comparator with bit latch
* =============================================================================

.subckt tmon_comp vint vmid strobe swap bit ibias avdd avss

* -----------------------------------------------------------------------------
* Preamplifier, 10 uA
* -----------------------------------------------------------------------------
xp_in      ibias    ibias    avss     avss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 10 uA diode
xp_tail    ptail    ibias    avss     avss  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1:1 tail
xp_ina     pa       vint     ptail    avss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ long L for offset
xp_inb     pb       vmid     ptail    avss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ long L for offset
xp_lda     pa       pa       avdd     avdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps latch inputs near 1 V
xp_ldb     pb       pb       avdd     avdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps latch inputs near 1 V

* -----------------------------------------------------------------------------
* Regenerative latch
* -----------------------------------------------------------------------------
xl_tail    lt       strobe   avss     avss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ fast regeneration
xl_ina     da       pa       lt       avss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ latch input
xl_inb     db       pb       lt       avss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ latch input
xl_na      oa       ob       da       avss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ cross-coupled
xl_nb      ob       oa       db       avss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ cross-coupled
xl_pa      oa       ob       avdd     avdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ cross-coupled
xl_pb      ob       oa       avdd     avdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ cross-coupled
xl_ra      oa       strobe   avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ reset
xl_rb      ob       strobe   avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ reset
xl_rda     da       strobe   avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ reset clears memory
xl_rdb     db       strobe   avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ reset clears memory

* -----------------------------------------------------------------------------
* Latch output buffers
* -----------------------------------------------------------------------------
xia_p      na       oa       avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ equal latch loads, whatever the bit
xia_n      na       oa       avss     avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ equal latch loads, whatever the bit
xib_p      nb       ob       avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ equal latch loads, whatever the bit
xib_n      nb       ob       avss     avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ equal latch loads, whatever the bit

* -----------------------------------------------------------------------------
* Swap of set and reset
* -----------------------------------------------------------------------------
xisw_p     swapb    swap     avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xisw_n     swapb    swap     avss     avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xts1_n     set      swapb    nb       avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xts1_p     set      swap     nb       avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xts2_n     set      swap     na       avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xts2_p     set      swapb    na       avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xtr1_n     rst      swapb    na       avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xtr1_p     rst      swap     na       avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xtr2_n     rst      swap     nb       avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xtr2_p     rst      swapb    nb       avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic

* -----------------------------------------------------------------------------
* Bit latch
* -----------------------------------------------------------------------------
xsq_pa     sq_s     rst      avdd     avdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xsq_pb     bit      bitb     sq_s     avdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xsq_na     bit      rst      avss     avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xsq_nb     bit      bitb     avss     avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xsqb_pa    sqb_s    set      avdd     avdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xsqb_pb    bitb     bit      sqb_s    avdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ two in series
xsqb_na    bitb     set      avss     avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xsqb_nb    bitb     bit      avss     avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_pa      pa       avss     1f
cw_pb      pb       avss     1f
cw_oa      oa       avss     1f
cw_ob      ob       avss     1f
cw_set     set      avss     1f
cw_rst     rst      avss     1f
cw_bit     bit      avss     4f   $ to edge cell and logic

.ends tmon_comp
