* =============================================================================
* buffer.spice      Tapered clock driver into 250 fF
* =============================================================================

.subckt buffer in out avdd avss

* -----------------------------------------------------------------------------
* Taper, ratio about 3.7
* -----------------------------------------------------------------------------
xp1   b1   in   avdd  avdd  sky130_fd_pr__pfet_01v8  w=2.4   l=0.15  ad=0.696  as=0.696  pd=5.38   ps=5.38   $ light load on ring tap
xn1   b1   in   avss  avss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ light load on ring tap
xp2   b2   b1   avdd  avdd  sky130_fd_pr__pfet_01v8  w=9     l=0.15  ad=2.61   as=2.61   pd=18.58  ps=18.58  $ taper 3.7
xn2   b2   b1   avss  avss  sky130_fd_pr__nfet_01v8  w=3.7   l=0.15  ad=1.073  as=1.073  pd=7.98   ps=7.98   $ taper 3.7
xp3   out  b2   avdd  avdd  sky130_fd_pr__pfet_01v8  w=33    l=0.15  ad=9.57   as=9.57   pd=66.58  ps=66.58  $ drives 250 fF
xn3   out  b2   avss  avss  sky130_fd_pr__nfet_01v8  w=14    l=0.15  ad=4.06   as=4.06   pd=28.58  ps=28.58  $ drives 250 fF

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_b1   b1   avss  2f
cw_b2   b2   avss  4f
cw_out  out  avss  10f

.ends buffer
