* =============================================================================
* lpf.spice      Second-order passive loop filter with hold switch
* =============================================================================

.subckt lpf vctrl vmid hold avdd avss

* -----------------------------------------------------------------------------
* Filter
* -----------------------------------------------------------------------------
xr1    vctrl zero avss sky130_fd_pr__res_high_po_0p35 l=13.3  $ 14 kOhm, zero at 0.47 MHz
xc1a   zero  avss sky130_fd_pr__cap_mim_m3_1 w=55 l=55        $ 6 pF of 24 pF
xc1b   zero  avss sky130_fd_pr__cap_mim_m3_1 w=55 l=55        $ 6 pF of 24 pF
xc1c   zero  avss sky130_fd_pr__cap_mim_m3_1 w=55 l=55        $ 6 pF of 24 pF
xc1d   zero  avss sky130_fd_pr__cap_mim_m3_1 w=55 l=55        $ 6 pF of 24 pF
xc2    vctrl avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22        $ 1 pF, pole near 12 MHz

* -----------------------------------------------------------------------------
* Hold switches
* -----------------------------------------------------------------------------
* C1 is tied to vmid directly as well as through vctrl, because the 14 kOhm
* resistor alone would take over 1 us to settle it.
xinv_p holdb hold  avdd  avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xinv_n holdb hold  avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic inverter
xsv_n  vctrl hold  vmid  avss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only C2 on this side
xsv_p  vctrl holdb vmid  avdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only C2 on this side
xsz_n  zero  hold  vmid  avss sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 300 Ohm into 24 pF
xsz_p  zero  holdb vmid  avdd sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 300 Ohm into 24 pF

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_vctrl vctrl avss 10f
cw_zero  zero  avss 20f
cw_holdb holdb avss 2f

.ends lpf
