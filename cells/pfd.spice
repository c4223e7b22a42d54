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

* RC delay between two inverters
.subckt pfd_rcdelay a y dvdd dvss rlen=10 csize=2
x1 a ab dvdd dvss pfd_inv
xr ab rc dvss sky130_fd_pr__res_high_po_0p35 l={rlen}   $ window delay, length set per instance
xc rc dvss sky130_fd_pr__cap_mim_m3_1 w={csize} l={csize}   $ window delay, size set per instance
x2 rc y dvdd dvss pfd_inv
x3 y ye dvdd dvss pfd_inv
.ends pfd_rcdelay

.subckt pfd ref fb up upb dn dnb fine_ok coarse_ok dvdd dvss

* -----------------------------------------------------------------------------
* Detector flops and reset
* -----------------------------------------------------------------------------
xup ref dvdd rstb upq upqb dvdd dvss pfd_dff
xdn fb  dvdd rstb dnq dnqb dvdd dvss pfd_dff

* Reset delay
xrst  upq  dnq  rst0 dvdd dvss pfd_nand2
xrd0  rst0 rst1 dvdd dvss pfd_inv
xrd1  rst1 rstb dvdd dvss pfd_inv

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
* Lock windows
* -----------------------------------------------------------------------------
* Each side samples the other input after a delay, so the window is the
* delay plus the flop's setup time.
xrefd_fine ref refd_fine dvdd dvss pfd_rcdelay rlen=3 csize=1.5  $ sets fine window
xfbd_fine  fb  fbd_fine  dvdd dvss pfd_rcdelay rlen=3 csize=1.5  $ sets fine window
xlate_fine  refd_fine fb  dvdd fine_a fine_ab dvdd dvss pfd_dff
xearly_fine fbd_fine  ref dvdd fine_b fine_bb dvdd dvss pfd_dff
xand_fine fine_a fine_b fine_nand dvdd dvss pfd_nand2
xinv_fine fine_nand fine_both dvdd dvss pfd_inv
xreg_fine refb fine_both dvdd fine_ok fine_okb dvdd dvss pfd_dff
xrefd_coarse ref refd_coarse dvdd dvss pfd_rcdelay rlen=20 csize=3  $ sets coarse window
xfbd_coarse  fb  fbd_coarse  dvdd dvss pfd_rcdelay rlen=20 csize=3  $ sets coarse window
xlate_coarse  refd_coarse fb  dvdd coarse_a coarse_ab dvdd dvss pfd_dff
xearly_coarse fbd_coarse  ref dvdd coarse_b coarse_bb dvdd dvss pfd_dff
xand_coarse coarse_a coarse_b coarse_nand dvdd dvss pfd_nand2
xinv_coarse coarse_nand coarse_both dvdd dvss pfd_inv
xreg_coarse refb coarse_both dvdd coarse_ok coarse_okb dvdd dvss pfd_dff
xrefb ref refb dvdd dvss pfd_inv

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_up         up         dvss 3f
cw_upb        upb        dvss 3f
cw_dn         dn         dvss 3f
cw_dnb        dnb        dvss 3f
cw_rstb       rstb       dvss 2f
cw_fine_ok    fine_ok    dvss 2f
cw_coarse_ok  coarse_ok  dvss 2f

.ends pfd
