* =============================================================================
* div23_tspc.spice    First 2/3 divider cell in TSPC logic
* =============================================================================

.subckt div23_tspc in p mod_in mod_out out dvdd dvss

* -----------------------------------------------------------------------------
* Swallow flop, out+ = not(out or (mod_out and p))
* -----------------------------------------------------------------------------
* stage 1, AOI21 with clocked pull-up
xpa1  sa1     out     dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series
xpa2  sa2     mod_out sa1   dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series
xpa3  sa2     p       sa1   dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series
xpa4  xa      in      sa2   dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series
xna1  xa      out     dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min, falls only with clock high
xna2  xa      mod_out sa3   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ two in series
xna3  sa3     p       dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ two in series

* stage 2, precharged
xpa5  ya      in      dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge within half a 2.4 GHz cycle
xna4  ya      xa      sa4   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ two in series, sets clock to out
xna5  sa4     in      dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ two in series, sets clock to out

* stage 3
xpa6  out     ya      dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ rising out starts the critical path
xna6  out     in      sa5   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xna7  sa5     ya      dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series

* -----------------------------------------------------------------------------
* End-of-cycle flop, mod_out+ = out and mod_in
* -----------------------------------------------------------------------------
* stage 1, NAND2 with clocked pull-up
xpm1  xm      in      sm1   dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series
xpm2  sm1     out     dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series
xpm3  sm1     mod_in  dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series
xnm1  xm      mod_in  sm2   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ mod_in is the late input, placed on top
xnm2  sm2     out     dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ two in series

* stage 2, precharged
xpm4  ym      in      dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as swallow flop
xnm3  ym      xm      sm3   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xnm4  sm3     in      dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series

* stage 3
xpm5  mb      ym      dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one gate load
xnm5  mb      in      sm4   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xnm6  sm4     ym      dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series

* output, pull-up only with clock low
* mb dips low for a moment after every rising clock edge while ym is still
* precharged. The pull-up of mod_out is therefore cut while the clock is high,
* so the dip cannot reach the swallow stage. mod_out then rises half a cycle
* late, which is still ahead of the next edge.
xpm6  sm5     mb      dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ two in series
xpm7  mod_out in      sm5   dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ two in series
xnm7  mod_out mb      dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min, falls within a cycle

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_in       in       dvss  2f
cw_out      out      dvss  1f
cw_mod_out  mod_out  dvss  0.5f
cw_xa       xa       dvss  0.3f
cw_ya       ya       dvss  0.3f
cw_xm       xm       dvss  0.3f
cw_ym       ym       dvss  0.3f
cw_mb       mb       dvss  0.3f

.ends div23_tspc
