* =============================================================================
* pfd.spice      Tri-state phase detector with lock windows
* =============================================================================

* -----------------------------------------------------------------------------
* Gates
* -----------------------------------------------------------------------------
.subckt pfd_inv a y dvdd dvss
xp        y       a       dvdd    dvdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.365  as=0.365  pd=3.1    ps=3.1    $ 2x nfet for mobility
xn        y       a       dvss    dvss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15 ad=0.186  as=0.186  pd=1.86   ps=1.86   $ near min
.ends pfd_inv

.subckt pfd_nand2 a b y dvdd dvss
xpa       y       a       dvdd    dvdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.365  as=0.365  pd=3.1    ps=3.1    $ matches inverter
xpb       y       b       dvdd    dvdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.365  as=0.365  pd=3.1    ps=3.1    $ matches inverter
xna       y       a       mid     dvss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.365  as=0.365  pd=3.1    ps=3.1    $ 2-stack
xnb       mid     b       dvss    dvss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.365  as=0.365  pd=3.1    ps=3.1    $ 2-stack
.ends pfd_nand2

.subckt pfd_nand3 a b c y dvdd dvss
xpa       y       a       dvdd    dvdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.365  as=0.365  pd=3.1    ps=3.1    $ matches inverter
xpb       y       b       dvdd    dvdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.365  as=0.365  pd=3.1    ps=3.1    $ matches inverter
xpc       y       c       dvdd    dvdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.365  as=0.365  pd=3.1    ps=3.1    $ matches inverter
xna       y       a       m1      dvss  sky130_fd_pr__nfet_01v8  w=1.9   l=0.15 ad=0.551  as=0.551  pd=4.38   ps=4.38   $ 3-stack
xnb       m1      b       m2      dvss  sky130_fd_pr__nfet_01v8  w=1.9   l=0.15 ad=0.551  as=0.551  pd=4.38   ps=4.38   $ 3-stack
xnc       m2      c       dvss    dvss  sky130_fd_pr__nfet_01v8  w=1.9   l=0.15 ad=0.551  as=0.551  pd=4.38   ps=4.38   $ 3-stack
.ends pfd_nand3

.subckt pfd_nor2 a b y dvdd dvss
xpa       y       a       mid     dvdd  sky130_fd_pr__pfet_01v8  w=2.52  l=0.15 ad=0.731  as=0.731  pd=5.62   ps=5.62   $ 2-stack
xpb       mid     b       dvdd    dvdd  sky130_fd_pr__pfet_01v8  w=2.52  l=0.15 ad=0.731  as=0.731  pd=5.62   ps=5.62   $ 2-stack
xna       y       a       dvss    dvss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15 ad=0.186  as=0.186  pd=1.86   ps=1.86   $ matches inverter
xnb       y       b       dvss    dvss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15 ad=0.186  as=0.186  pd=1.86   ps=1.86   $ matches inverter
.ends pfd_nor2

.subckt pfd_slowinv a y dvdd dvss
xp        y       a       dvdd    dvdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.5  ad=0.365  as=0.365  pd=3.1    ps=3.1    $ long L, pulse timing only
xn        y       a       dvss    dvss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.5  ad=0.186  as=0.186  pd=1.86   ps=1.86   $ long L, pulse timing only
.ends pfd_slowinv

.subckt pfd_drv a y dvdd dvss
xp        y       a       dvdd    dvdd  sky130_fd_pr__pfet_01v8  w=3.78  l=0.15 ad=1.096  as=1.096  pd=8.14   ps=8.14   $ 3x gate, drives pump switch
xn        y       a       dvss    dvss  sky130_fd_pr__nfet_01v8  w=1.92  l=0.15 ad=0.557  as=0.557  pd=4.42   ps=4.42   $ 3x gate, drives pump switch
.ends pfd_drv

* Edge-triggered flop of six NAND gates with active-low clear
.subckt pfd_dff clk d clrb q qb dvdd dvss
x1 n4 n2 n1 dvdd dvss pfd_nand2
x2 n1 clk clrb n2 dvdd dvss pfd_nand3
x3 n2 clk n4 n3 dvdd dvss pfd_nand3
x4 n3 d clrb n4 dvdd dvss pfd_nand3
x5 n2 qb q dvdd dvss pfd_nand2
x6 q n3 clrb qb dvdd dvss pfd_nand3
.ends pfd_dff

* -----------------------------------------------------------------------------
* Window cells
* -----------------------------------------------------------------------------
* Ramp delay. While a is low the ramp is held at dvdd, and from the rising
* edge of a the nbias sink discharges it. The ramp capacitor is placed
* outside. The sink is three copies of the reference device, because a wider
* device takes a different corner shift of its threshold.
.subckt pfd_ramp a y ramp nbias dvdd dvss
xpre      ramp    a       dvdd    dvdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ restores 55 fF in 0.3 ns
xsw       ramp    a       sink    dvss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ small, its charge share is common to all cells
xcs1      sink    nbias   dvss    dvss  sky130_fd_pr__nfet_01v8  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ copy of the reference device
xcs2      sink    nbias   dvss    dvss  sky130_fd_pr__nfet_01v8  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ copy of the reference device
xcs3      sink    nbias   dvss    dvss  sky130_fd_pr__nfet_01v8  w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ copy of the reference device
xtp       trip    ramp    dvdd    dvdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.365  as=0.365  pd=3.1    ps=3.1    $ 3:1 puts the trip near mid-rail
xtn       trip    ramp    dvss    dvss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ trip near mid-rail
xb1p      tripb   trip    dvdd    dvdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ light load on the trip
xb1n      tripb   trip    dvss    dvss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ light load on the trip
xb2p      y       tripb   dvdd    dvdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.365  as=0.365  pd=3.1    ps=3.1    $ sharp edge into the arbiter
xb2n      y       tripb   dvss    dvss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15 ad=0.186  as=0.186  pd=1.86   ps=1.86   $ sharp edge into the arbiter
cw_ramp   ramp    dvss    1f
cw_sink   sink    dvss    0.5f
cw_trip   trip    dvss    0.5f
cw_tripb  tripb   dvss    0.5f
cw_y      y       dvss    1f
.ends pfd_ramp

* Arbiter of two rising edges: bfirst rises if b came first. Both gates take
* the racing input on the same pin and both outputs see the same load, so
* neither side is favoured.
.subckt pfd_arb a b bfirst dvdd dvss
x1 a nb na dvdd dvss pfd_nand2
x2 b na nb dvdd dvss pfd_nand2
x3 na afirst dvdd dvss pfd_inv
x4 nb bfirst dvdd dvss pfd_inv
cw_na     na      dvss    0.5f
cw_nb     nb      dvss    0.5f
cw_afirst afirst  dvss    0.5f
.ends pfd_arb

* -----------------------------------------------------------------------------
* Detector
* -----------------------------------------------------------------------------
.subckt pfd ref fb en up upb dn dnb fine_ok coarse_ok dvdd dvss

* Flops and delayed reset
* While en is low these flops are held clear, and so is every other flop of
* the cell.
xup ref dvdd rstb upq upqb dvdd dvss pfd_dff
xdn fb  dvdd rstb dnq dnqb dvdd dvss pfd_dff
xenb  en   enb  dvdd dvss pfd_inv
xrst  upq  dnq  rst0 dvdd dvss pfd_nand2
xrd0  rst0 rst1 dvdd dvss pfd_inv
xrd1  rst1 enb  rstb dvdd dvss pfd_nor2

* Pump drivers
* Each switch turns on before its dummy turns off and off after it turns
* back on. The flop's qb pulse is two gate delays inside its q pulse, so the
* wide phase drives the switch and the narrow phase drives the dummy.
xupbd upq   upb   dvdd dvss pfd_drv
xupd  upqb  up    dvdd dvss pfd_drv
xdni  dnq   dnqi  dvdd dvss pfd_inv
xdnd  dnqi  dn    dvdd dvss pfd_drv
xdnbi dnqb  dnqbi dvdd dvss pfd_inv
xdnbd dnqbi dnb   dvdd dvss pfd_drv

* -----------------------------------------------------------------------------
* Window current
* -----------------------------------------------------------------------------
* Beta multiplier as in the bias cell. It presets the window servo below and
* biases its pump. On its own its current goes as 1/(mu Cox R^2), which put
* the fine window anywhere from 46 to 156 ps over the crossings.
xbm_n1  ngate  ngate  dvss   dvss  sky130_fd_pr__nfet_01v8     w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L for output resistance
xbm_n2  pgate  ngate  nsrc   dvss  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ K = 4
xbm_p1  ngate  pgate  dvdd   dvdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ lvt for headroom
xbm_p2  pgate  pgate  dvdd   dvdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ lvt for headroom
xbm_rs  nsrc   dvss   dvss   sky130_fd_pr__res_high_po_0p35 l=13.5                                                         $ 10 uA at tt

* Start-up
xsu_p   start  dvss   dvdd   dvdd  sky130_fd_pr__pfet_01v8     w=0.42  l=8    ad=0.122  as=0.122  pd=1.42   ps=1.42   $ weak pull-up, under 1 uA
xsu_dn  start  ngate  dvss   dvss  sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ overrides pull-up once running
xsu_inj pgate  start  ngate  dvss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ kicks the loop off zero

* Ramp sink references
* The reference and feedback ramps have their own sink gates. A sink drain
* that leaves triode pulls charge into its gate, and on a shared gate the
* ramps of one edge would then run faster than those of the other.
xnr_p   nref   vc     dvdd   dvdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  $ about 20 uA, 2:1
xnr_n   nref   nref   dvss   dvss  sky130_fd_pr__nfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit of the ramp sinks
xnr_c   nref   dvss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                             $ holds the sink gate over a ramp
xnf_p   nfb    vc     dvdd   dvdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  $ about 20 uA, 2:1
xnf_n   nfb    nfb    dvss   dvss  sky130_fd_pr__nfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit of the ramp sinks
xnf_c   nfb    dvss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                             $ holds the sink gate over a ramp

* -----------------------------------------------------------------------------
* Window servo
* -----------------------------------------------------------------------------
* A replica ramp, built as the window ramps, runs from every second rising
* reference edge. The servo moves vc until the replica trips as the reference
* falls, so every ramp time becomes a fixed share of the reference high time
* whatever the mobility, resistor and capacitor corners and the supply. The
* windows therefore scale with the reference duty cycle.
xnp_p   nrep   vc     dvdd   dvdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  $ copy of the ramp feeds
xnp_n   nrep   nrep   dvss   dvss  sky130_fd_pr__nfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit of the ramp sinks
xnp_c   nrep   dvss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                             $ as the other sink gates
xvc_c   vc     dvdd   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                             $ about 1 pF, to dvdd so vc follows the supply
xvc_pre vc     en     pgate  dvdd  sky130_fd_pr__pfet_01v8     w=0.42  l=8    ad=0.122  as=0.122  pd=1.42   ps=1.42   $ weak preset while en is low

* Replica timing
* The toggle is clocked from refb1 rather than ref, so that ref carries the
* same load as fb and the windows stay centred.
xtog    refb1  tqb    en     tq     tqb    dvdd dvss pfd_dff
xhalf   refb   tq     en     hq     hqb    dvdd dvss pfd_dff
xrepw1  tq     repw0  dvdd dvss pfd_inv
xrepw2  repw0  repw   dvdd dvss pfd_drv
xrep    repw   rep_y  ramp_rep nrep dvdd dvss pfd_ramp
xcrep   ramp_rep dvss sky130_fd_pr__cap_mim_m3_1 w=18 l=18                                                                 $ 324 um2, about 107 fine steps
xrepyb  rep_y  rep_yb dvdd dvss pfd_inv

* Early and late detection
* fastb is low from the replica's trip to the falling reference edge, slow is
* high from that edge until the trip.
xfast   tq     hqb    rep_y  fastb  dvdd dvss pfd_nand3
xslow   tq     hq     rep_yb slowb  dvdd dvss pfd_nand3
xslowi  slowb  slow   dvdd dvss pfd_inv

* Servo pump
* About 6 uA each way moves vc by some 6 mV for each ns of error. From the
* preset the loop settles within 300 ns at every corner and crossing, and
* then dithers by a few mV from one replica cycle to the next.
xsp_src cpp    pgate  dvdd   dvdd  sky130_fd_pr__pfet_01v8_lvt w=4.8   l=1    ad=1.39   as=1.39   pd=10.18  ps=10.18  $ 6 uA from the multiplier
xsp_sw  vc     fastb  cpp    dvdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.244  as=0.244  pd=2.26   ps=2.26   $ small, little charge into vc
xsn_sw  vc     slow   cpn    dvss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ small, little charge into vc
xsn_src cpn    ngate  dvss   dvss  sky130_fd_pr__nfet_01v8     w=1.2   l=2    ad=0.348  as=0.348  pd=3.38   ps=3.38   $ 6 uA from the multiplier

* -----------------------------------------------------------------------------
* Lock windows
* -----------------------------------------------------------------------------
* Each edge starts a short ramp and a long one. A window side holds when the
* other input's short ramp trips before this input's long ramp, so the width
* is the extra capacitor's ramp time alone. Both ramps carry the same switch,
* sink and inverter, so their gate delays and charge sharing cancel.
* The edge flops start the ramps on rising edges only, because the feedback
* can still be high when they are cleared, as when a late feedback edge opens
* the longest pulse (9.33 ns at N = 15).
xref_edge ref dvdd edge_clrb refq refqb dvdd dvss pfd_dff
xfb_edge  fb  dvdd edge_clrb fbq  fbqb  dvdd dvss pfd_dff
xrefw1 refq  refw0 dvdd dvss pfd_inv
xrefw2 refw0 refw  dvdd dvss pfd_drv
xfbw1  fbq   fbw0  dvdd dvss pfd_inv
xfbw2  fbw0  fbw   dvdd dvss pfd_drv

xref_short  refw ref_short  ramp_ref_short  nref dvdd dvss pfd_ramp
xfb_short   fbw  fb_short   ramp_fb_short   nfb dvdd dvss pfd_ramp
xref_fine   refw ref_fine   ramp_ref_fine   nref dvdd dvss pfd_ramp
xfb_fine    fbw  fb_fine    ramp_fb_fine    nfb dvdd dvss pfd_ramp
xref_coarse refw ref_coarse ramp_ref_coarse nref dvdd dvss pfd_ramp
xfb_coarse  fbw  fb_coarse  ramp_fb_coarse  nfb dvdd dvss pfd_ramp

* Ramp capacitors
* All six have the same perimeter, 20 um, so the edge capacitance and the
* edge bias, which move by a factor of ten and more over the corners, add
* the same charge to every ramp and drop out of the windows. Only the area
* differs. The short ramp trips after the sink's turn-on transient is over.
xcref_short  ramp_ref_short  dvss sky130_fd_pr__cap_mim_m3_1 w=1.2  l=8.8    $ 10.6 um2
xcfb_short   ramp_fb_short   dvss sky130_fd_pr__cap_mim_m3_1 w=1.2  l=8.8    $ 10.6 um2
xcref_fine   ramp_ref_fine   dvss sky130_fd_pr__cap_mim_m3_1 w=1.62 l=8.38   $ 3.0 um2 over short, sets fine window
xcfb_fine    ramp_fb_fine    dvss sky130_fd_pr__cap_mim_m3_1 w=1.62 l=8.38   $ 3.0 um2 over short, sets fine window
xcref_coarse ramp_ref_coarse dvss sky130_fd_pr__cap_mim_m3_1 w=5    l=5      $ 14.4 um2 over short, sets coarse window
xcfb_coarse  ramp_fb_coarse  dvss sky130_fd_pr__cap_mim_m3_1 w=5    l=5      $ 14.4 um2 over short, sets coarse window

* Arbiters, b is the short ramp
xlate_fine    ref_fine   fb_short  late_fine    dvdd dvss pfd_arb
xearly_fine   fb_fine    ref_short early_fine   dvdd dvss pfd_arb
xlate_coarse  ref_coarse fb_short  late_coarse  dvdd dvss pfd_arb
xearly_coarse fb_coarse  ref_short early_coarse dvdd dvss pfd_arb

* The short ramps drive two arbiters, so each long ramp gets a dummy input.
xdum_ref_fine   ref_fine   dvss dum1 dvdd dvss pfd_nand2
xdum_fb_fine    fb_fine    dvss dum2 dvdd dvss pfd_nand2
xdum_ref_coarse ref_coarse dvss dum3 dvdd dvss pfd_nand2
xdum_fb_coarse  fb_coarse  dvss dum4 dvdd dvss pfd_nand2

* Results, taken on the falling reference edge
xfine_and    late_fine   early_fine   fine_inb   dvdd dvss pfd_nand2
xfine_andi   fine_inb    fine_in      dvdd dvss pfd_inv
xcoarse_and  late_coarse early_coarse coarse_inb dvdd dvss pfd_nand2
xcoarse_andi coarse_inb  coarse_in    dvdd dvss pfd_inv
xrefb0 ref   refb0 dvdd dvss pfd_inv
xrefb  refb0 refb1 dvdd dvss pfd_inv
xrefb2 refb1 refb  dvdd dvss pfd_inv
xfbb0  fb    fbb0  dvdd dvss pfd_inv
xfbb   fbb0  fbb1  dvdd dvss pfd_inv
xreg_fine   refb fine_in   en fine_ok   fine_okb   dvdd dvss pfd_dff
xreg_coarse refb coarse_in en coarse_ok coarse_okb dvdd dvss pfd_dff

* Edge flop clear
* The pulse starts four gate delays after the result flops take their data,
* and the ramps restore as the edge flops clear. en low holds the edge flops
* clear as well, because the operating point can leave them set, and a set
* edge flop keeps its ramps tripped until a falling reference edge.
xpd1 refb  refd1 dvdd dvss pfd_inv
xpd2 refd1 refd2 dvdd dvss pfd_inv
xpd3 refd2 refd3 dvdd dvss pfd_slowinv
xpd4 refd3 refd4 dvdd dvss pfd_slowinv
xpd5 refd4 refd5 dvdd dvss pfd_slowinv
xpd6 refd5 refd6 dvdd dvss pfd_slowinv
xpd7 refd6 refd7 dvdd dvss pfd_slowinv
xpnand refd2 refd7 clr0      dvdd dvss pfd_nand2
xpen   clr0  en    clr1      dvdd dvss pfd_nand2
xpdrv  clr1  edge_clrb dvdd dvss pfd_drv

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_up           up            dvss 3f
cw_upb          upb           dvss 3f
cw_dn           dn            dvss 3f
cw_dnb          dnb           dvss 3f
cw_rstb         rstb          dvss 2f
cw_enb          enb           dvss 1f
cw_fine_ok      fine_ok       dvss 2f
cw_coarse_ok    coarse_ok     dvss 2f
cw_refw         refw          dvss 3f
cw_fbw          fbw           dvss 3f
cw_nref         nref          dvss 5f
cw_nfb          nfb           dvss 5f
cw_pgate        pgate         dvss 2f
cw_ngate        ngate         dvss 2f
cw_edge_clrb    edge_clrb     dvss 5f
cw_ref_short    ref_short     dvss 1f
cw_fb_short     fb_short      dvss 1f
cw_fine_in      fine_in       dvss 1f
cw_coarse_in    coarse_in     dvss 1f
cw_refq         refq          dvss 0.5f
cw_fbq          fbq           dvss 0.5f
cw_refqb        refqb         dvss 0.5f
cw_fbqb         fbqb          dvss 0.5f
cw_refw0        refw0         dvss 0.5f
cw_fbw0         fbw0          dvss 0.5f
cw_dum1         dum1          dvss 0.5f
cw_dum2         dum2          dvss 0.5f
cw_dum3         dum3          dvss 0.5f
cw_dum4         dum4          dvss 0.5f
cw_refb0        refb0         dvss 0.5f
cw_refb1        refb1         dvss 0.5f
cw_fbb0         fbb0          dvss 0.5f
cw_fbb1         fbb1          dvss 0.5f
cw_refd1        refd1         dvss 0.5f
cw_refd2        refd2         dvss 0.5f
cw_refd3        refd3         dvss 0.5f
cw_refd4        refd4         dvss 0.5f
cw_refd5        refd5         dvss 0.5f
cw_refd6        refd6         dvss 0.5f
cw_refd7        refd7         dvss 0.5f
cw_clr0         clr0          dvss 0.5f
cw_clr1         clr1          dvss 0.5f
cw_late_fine    late_fine     dvss 0.5f
cw_early_fine   early_fine    dvss 0.5f
cw_late_coarse  late_coarse   dvss 0.5f
cw_early_coarse early_coarse  dvss 0.5f
cw_fine_inb     fine_inb      dvss 0.5f
cw_coarse_inb   coarse_inb    dvss 0.5f
cw_fine_okb     fine_okb      dvss 0.5f
cw_coarse_okb   coarse_okb    dvss 0.5f
cw_start        start         dvss 0.5f
cw_nsrc         nsrc          dvss 0.5f
cw_vc           vc            dvss 3f
cw_nrep         nrep          dvss 3f
cw_tq           tq            dvss 1f
cw_hq           hq            dvss 1f
cw_repw         repw          dvss 2f
cw_rep_y        rep_y         dvss 1f
cw_fastb        fastb         dvss 1f
cw_slow         slow          dvss 1f

.ends pfd
