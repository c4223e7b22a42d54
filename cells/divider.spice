* =============================================================================
* divider.spice    Feedback divider chain, N = 12 to 24
* =============================================================================

.subckt divider in n0 n1 n2 n3 n4 out dvdd dvss

* -----------------------------------------------------------------------------
* 2/3 cells
* -----------------------------------------------------------------------------
* Cell 4 ends every one of its own cycles, so its mod_in is held high.
xcell1  in    n0  mod1  mod0  clk1  dvdd dvss  div23_tspc
xcell2  clk1  n1  mod2  mod1  clk2  dvdd dvss  div23
xcell3  clk2  n2  mod3  mod2  clk3  dvdd dvss  div23
xcell4  clk3  n3  dvdd  mod4  clk4  dvdd dvss  div23

* -----------------------------------------------------------------------------
* Range extension
* -----------------------------------------------------------------------------
* With n4 low, mod3 is held high so that the chain ends at cell 3 (N = 8 to 15).
xpx1  mod4b   mod4    dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 for equal edges
xnx1  mod4b   mod4    dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min, cell 3 has slack
xpx2  mod3    mod4b   dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 for equal edges
xpx3  mod3    n4      dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 for equal edges
xnx2  mod3    mod4b   sx1   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xnx3  sx1     n4      dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series

* -----------------------------------------------------------------------------
* Output
* -----------------------------------------------------------------------------
* mod2 is high for one period of clk2 (4 to 9 input periods), which gives the
* detector a wide pulse. The rising edge of out is the timing edge.
xpo1  outb    mod2    dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on mod2
xno1  outb    mod2    dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min
xpo2  out     outb    dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.00 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 fF detector and 10 fF wire
xno2  out     outb    dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 fF detector and 10 fF wire

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_clk1  clk1  dvss  2f
cw_clk2  clk2  dvss  2f
cw_clk3  clk3  dvss  2f
cw_mod1  mod1  dvss  2f
cw_mod2  mod2  dvss  2f
cw_mod3  mod3  dvss  2f
cw_out   out   dvss  10f

.ends divider
