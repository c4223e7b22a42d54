* =============================================================================
* tmon_pump.spice   Monitor pump, steering and integrating capacitor
* =============================================================================

.subckt tmon_pump charge discharge swap preset vint vmid ibias idelay avdd avss

* -----------------------------------------------------------------------------
* Current mirrors, 20 uA
* -----------------------------------------------------------------------------
* The delay line gets its own mirror so that its steps never reach this bias.
xm_in      ibias    ibias    avss     avss  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 20 uA diode, long L for matching
xm_dn      sdn      ibias    avss     avss  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 1:1 sink
xm_pr      pbias    ibias    avss     avss  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 1:1 feeds pfet diode
xm_pd      pbias    pbias    avdd     avdd  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA diode, 2x width for mobility
xm_up      sup      pbias    avdd     avdd  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 source
xm_dl      idelay   pbias    avdd     avdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 10 uA to delay line

* -----------------------------------------------------------------------------
* Steering switches and dummy loads
* -----------------------------------------------------------------------------
xs_up      vint     uponb    sup      avdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ low Ron, small injection
xs_upd     dup      upon     sup      avdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ same as xs_up
xs_dn      vint     dnon     sdn      avss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58  ps=1.58  $ low Ron, small injection
xs_dnd     ddn      dnonb    sdn      avss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58  ps=1.58  $ same as xs_dn
xd_up      dup      dup      avss     avss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 0.87 V at 20 uA, near vint
xd_dn      ddn      ddn      avdd     avdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ lvt, 0.93 V at 20 uA, near vint

* -----------------------------------------------------------------------------
* Swap mux
* -----------------------------------------------------------------------------
* Swap exchanges the roles of source and sink. The capacitor plates stay in
* place and the comparator inverts instead, which leaves the state one
* discharge packet below its new range. The edge cell's kick moves it back.
* swap and preset arrive retimed by the edge cell.
xiswp_p    swapb    swap     avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xiswp_n    swapb    swap     avss     avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xmu1_pa    mu1      charge   avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmu1_pb    mu1      swapb    avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmu1_na    mu1      charge   mu1_s    avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xmu1_nb    mu1_s    swapb    avss     avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xmu2_pa    mu2      discharge avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmu2_pb    mu2      swap     avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmu2_na    mu2      discharge mu2_s    avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xmu2_nb    mu2_s    swap     avss     avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xmu3_pa    upon     mu1      avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmu3_pb    upon     mu2      avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmu3_na    upon     mu1      mu3_s    avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xmu3_nb    mu3_s    mu2      avss     avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xmu4_p     uponb    upon     avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmu4_n     uponb    upon     avss     avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xmd1_pa    md1      discharge avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmd1_pb    md1      swapb    avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmd1_na    md1      discharge md1_s    avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xmd1_nb    md1_s    swapb    avss     avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xmd2_pa    md2      charge   avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmd2_pb    md2      swap     avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmd2_na    md2      charge   md2_s    avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xmd2_nb    md2_s    swap     avss     avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xmd3_pa    dnon     md1      avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmd3_pb    dnon     md2      avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmd3_na    dnon     md1      md3_s    avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xmd3_nb    md3_s    md2      avss     avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ two in series
xmd4_p     dnonb    dnon     avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xmd4_n     dnonb    dnon     avss     avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic

* -----------------------------------------------------------------------------
* Preset and integrator
* -----------------------------------------------------------------------------
xipr_p     presetb  preset   avdd     avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  $ min logic
xipr_n     presetb  preset   avss     avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ min logic
xtpr_n     vint     preset   vmid     avss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ settles 4 pF in a few ns
xtpr_p     vint     presetb  vmid     avdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ settles 4 pF in a few ns
* 4 pF halves the state swing of a 2 pF capacitor. The sink then stays clear
* of its knee at ff and 125 C, where vmid sits near 0.71 V.
xc_int1    vint     avss     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.25  $ 1 pF, kit limit 30 um a side
xc_int2    vint     avss     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.25  $ 1 pF
xc_int3    vint     avss     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.25  $ 1 pF
xc_int4    vint     avss     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.25  $ 1 pF, 4 pF in all, 25 mV per 5 ns packet

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_vint    vint     avss     5f   $ to comparator, about 30 um
cw_sup     sup      avss     1f
cw_sdn     sdn      avss     1f
cw_upon    upon     avss     1f
cw_dnon    dnon     avss     1f

.ends tmon_pump
