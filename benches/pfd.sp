* pfd.sp      Phase detector lock windows and minimum pulse
* =============================================================================

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* -----------------------------------------------------------------------------
* Reference and feedback edges
* -----------------------------------------------------------------------------
* The feedback period is 10 ps longer than the reference, so the phase error
* steps by 10 ps a cycle, from -500 ps in cycle 0 to +500 ps in cycle 100.
.param tref  = 20n
.param tstep = 10p
.param error0 = -500p
vdvdd dvdd 0 {vdd}
vref  refsrc 0 pulse(0 {vdd} 5n 100p 100p {tref/2-100p} {tref})
vfb   fbsrc  0 pulse(0 {vdd} {5n+error0} 100p 100p {tref/2-100p} {tref+tstep})
xr1   refsrc 0 0 dvdd dvdd refb1 sky130_fd_sc_hd__inv_2
xr2   refb1  0 0 dvdd dvdd ref   sky130_fd_sc_hd__inv_2
xf1   fbsrc  0 0 dvdd dvdd fbb1  sky130_fd_sc_hd__inv_2
xf2   fbb1   0 0 dvdd dvdd fb    sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Detector with the pump and filter as load
* -----------------------------------------------------------------------------
xpfd  ref fb up upb dn dnb fine_ok coarse_ok dvdd 0 pfd
vavdd avdd 0 {vdd}
ven   en   0 {vdd}
vvco  ibias_vco 0 0.85
vmon  ibias_mon 0 0.85
vcmp  ibias_cmp 0 0.85
xbias en ibias_cp ibias_vco ibias_mon ibias_cmp vmid avdd 0 bias
vicp0 icp0 0 {vdd}
vicp1 icp1 0 {vdd}
vicp2 icp2 0 {vdd}
vicp3 icp3 0 0
xcp   up upb dn dnb en icp0 icp1 icp2 icp3 0 0 0 0 0 0 0 vctrl ibias_cp avdd 0 cp
vhold hold 0 0
xlpf  vctrl vmid hold avdd 0 lpf
.ic v(vctrl)={vdd/2} v(xlpf.zero)={vdd/2}

.control
set num_threads=1
tran 20p 2.05u

* Window edges
* fine_ok and coarse_ok take each cycle's result on the falling reference
* edge 10 ns into the cycle, so a change seen in cycle k reports cycle k.
let half = v(dvdd)[0] / 2
set halfv = "$&half"
meas tran tfine_on  when v(fine_ok)=$halfv rise=1
meas tran tfine_off when v(fine_ok)=$halfv fall=1 td=1.01u
meas tran tcoarse_on  when v(coarse_ok)=$halfv rise=1
meas tran tcoarse_off when v(coarse_ok)=$halfv fall=1 td=1.01u

* Pulse widths at zero error, cycle 50
meas tran upw trig v(up) val=$halfv rise=1 td=1.003u targ v(up) val=$halfv fall=1 td=1.003u
meas tran dnw trig v(dn) val=$halfv rise=1 td=1.003u targ v(dn) val=$halfv fall=1 td=1.003u

let kfon  = floor((tfine_on  - 15n) / 20n)
let kfoff = floor((tfine_off - 15n) / 20n)
let kcon  = floor((tcoarse_on  - 15n) / 20n)
let kcoff = floor((tcoarse_off - 15n) / 20n)
let fine_lo   = 1e12 * abs(-500e-12 + 10e-12 * (kfon - 0.5))
let fine_hi   = 1e12 * abs(-500e-12 + 10e-12 * (kfoff - 0.5))
let coarse_lo = 1e12 * abs(-500e-12 + 10e-12 * (kcon - 0.5))
let coarse_hi = 1e12 * abs(-500e-12 + 10e-12 * (kcoff - 0.5))
let min_pulse = 1e12 * min(upw, dnw)
echo "fine_window_ps = $&fine_lo"
echo "fine_window_ps = $&fine_hi"
echo "coarse_window_ps = $&coarse_lo"
echo "coarse_window_ps = $&coarse_hi"
echo "min_pulse_ps = $&min_pulse"
.endc

.end
