* =============================================================================
* olomark.spice      Olomark clock generator top level
* =============================================================================
.subckt olomark ref n0 n1 n2 n3 n4 band0 band1 band2 band3 band4 band5
+ icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ en pfd_en hold hold_up hold_down zero swap preset clk_out fb bit strobe
+ fine_ok coarse_ok vctrl
+ avdd avss dvdd dvss

* bias and references
xbias en ibias_cp ibias_vco ibias_mon ibias_cmp vmid avdd avss bias

* detector, pump and filter
xpfd ref fb pfd_en up upb dn dnb fine_ok coarse_ok dvdd dvss pfd
xcp up upb dn dnb en icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ vctrl ibias_cp avdd avss cp
xlpf vctrl vmid hold hold_up hold_down avdd avss lpf

* oscillator, buffer and divider
xvco vctrl band0 band1 band2 band3 band4 band5 en ibias_vco ring avdd avss vco
xbuffer ring clk_out avdd avss buffer
xdivider ring n0 n1 n2 n3 n4 fb dvdd dvss divider

* time monitor
xtmon ref fb zero swap preset bit strobe vint ibias_mon ibias_cmp vmid
+ avdd avss dvdd dvss tmon

* top-level routing
cw_ring    ring    avss  8f   $ ring tap to buffer and divider, about 60 um
cw_fb      fb      dvss  5f   $ divider to detector and monitor
cw_ref     ref     dvss  5f   $ reference to detector and monitor
cw_vctrl   vctrl   avss  3f   $ filter to oscillator
.ends olomark
