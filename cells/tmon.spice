* =============================================================================
* tmon.spice     Delta-sigma time monitor
* =============================================================================

.subckt tmon ref fb zero swap preset bit strobe vint ibias_mon ibias_cmp vmid
+ avdd avss dvdd dvss

xedge ref fb zero swap preset bit idelay charge discharge latch strobe swapr presetr
+ dvdd dvss avss tmon_edge
xpump charge discharge swapr presetr vint vmid ibias_mon idelay avdd avss tmon_pump
xcomp vint vmid latch swapr bit ibias_cmp avdd avss tmon_comp

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_charge    charge     dvss   2f   $ edge cell to pump
cw_discharge discharge  dvss   2f   $ edge cell to pump
cw_idelay    idelay     avss   2f   $ pump mirror to delay line
cw_latch     latch      dvss   3f   $ edge cell to comparator latch
cw_swapr     swapr      dvss   3f   $ edge cell to pump and comparator
cw_presetr   presetr    dvss   2f   $ edge cell to pump

.ends tmon
