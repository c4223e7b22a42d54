* =============================================================================
* div23.spice    Static CMOS 2/3 divider cell
* =============================================================================

.subckt div23 in p mod_in mod_out out dvdd dvss

* -----------------------------------------------------------------------------
* Local clock
* -----------------------------------------------------------------------------
xpc1  ckb     in      dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ fast slave clock for mod_out
xnc1  ckb     in      dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ fast slave clock for mod_out
xpc2  ckd     ckb     dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.00 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives six gates
xnc2  ckd     ckb     dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives six gates

* -----------------------------------------------------------------------------
* Swallow flop, out+ = not(out or (mod_out and p))
* -----------------------------------------------------------------------------
* AOI21
xpg1  sg1     out     dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ two in series
xpg2  da      mod_out sg1   dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ two in series
xpg3  da      p       sg1   dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ two in series
xng1  da      out     dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min
xng2  da      mod_out sg2   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min, a full cycle of slack
xng3  sg2     p       dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min, a full cycle of slack

* master, open with clock low
xpa1  da      ckd     ma1   dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min transmission gate
xna1  da      ckb     ma1   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min transmission gate
xpa2  ma2     ma1     dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 for equal edges
xna2  ma2     ma1     dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min
xpa3  ka1     ma2     dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper
xpa4  ma1     ckb     ka1   dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper
xna3  ma1     ckd     ka2   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper
xna4  ka2     ma2     dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper

* slave, open with clock high
xpa5  ma2     ckb     sa    dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min transmission gate
xna5  ma2     ckd     sa    dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min transmission gate
xpa6  out     sa      dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ drives next cell clock and own gates
xna6  out     sa      dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ drives next cell clock and own gates
xpa7  ka3     out     dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper
xpa8  sa      ckd     ka3   dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper
xna7  sa      ckb     ka4   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper
xna8  ka4     out     dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper

* -----------------------------------------------------------------------------
* End-of-cycle flop, mod_out+ = out and mod_in
* -----------------------------------------------------------------------------
* AND2
xpn1  dmb     out     dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 for equal edges
xpn2  dmb     mod_in  dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 for equal edges
xnn1  dmb     out     sn1   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xnn2  sn1     mod_in  dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series
xpn3  dm      dmb     dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2:1 for equal edges
xnn3  dm      dmb     dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min

* master, open with clock low
xpm1  dm      ckd     mm1   dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min transmission gate
xnm1  dm      ckb     mm1   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min transmission gate
xpm2  mm2     mm1     dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ charges slave node through the gate
xnm2  mm2     mm1     dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ charges slave node through the gate
xpm3  km1     mm2     dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper
xpm4  mm1     ckb     km1   dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper
xnm3  mm1     ckd     km2   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper
xnm4  km2     mm2     dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper

* slave, open with clock high
* This slave is clocked by in and ckb, ahead of the master's ckb and ckd, to
* give mod_out an inverter delay less to the first cell. The short overlap
* is safe because dm only moves a clock-to-out delay after the rising edge.
xpm5  mm2     ckb     sm    dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ 3x, mod_out feeds the first cell
xnm5  mm2     in      sm    dvss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ 3x, mod_out feeds the first cell
xpm6  mod_out sm      dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.00 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the first cell across the chain
xnm6  mod_out sm      dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ falling edge closes the window in time
xpm7  km3     mod_out dvdd  dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper
xpm8  sm      in      km3   dvdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper
xnm7  sm      ckb     km4   dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper
xnm8  km4     mod_out dvss  dvss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min keeper

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_in       in       dvss  1f
cw_ckb      ckb      dvss  0.5f
cw_ckd      ckd      dvss  1f
cw_out      out      dvss  1f
cw_mod_out  mod_out  dvss  1f
cw_dmb      dmb      dvss  0.3f
cw_da       da       dvss  0.3f
cw_dm       dm       dvss  0.3f

.ends div23
