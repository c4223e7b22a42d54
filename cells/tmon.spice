* =============================================================================
* tmon.spice     Delta-sigma time monitor
* =============================================================================

.subckt tmon ref fb zero swap preset bit strobe vint ibias_mon ibias_cmp vmid
+ avdd avss dvdd dvss

xedge ref fb zero bit preset idelay charge discharge strobe dvdd dvss avss tmon_edge
xpump charge discharge swap preset vint vmid ibias_mon idelay avdd avss tmon_pump
xcomp vint vmid strobe swap bit ibias_cmp avdd avss tmon_comp

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_charge    charge     dvss   2f   $ edge cell to pump
cw_discharge discharge  dvss   2f   $ edge cell to pump
cw_idelay    idelay     avss   2f   $ pump mirror to delay line

.ends tmon
