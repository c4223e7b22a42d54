* pfd.sp      Phase detector lock windows and minimum pulse
* =============================================================================

* -----------------------------------------------------------------------------
* Reference buffer
* -----------------------------------------------------------------------------
* Transistor copy of the kit's sky130_fd_sc_hd__inv_2, so that the library
* is not read in and listed as a schematic cell.
.subckt bench_inv2 a y vdd vss
xn0       y       a       vss     vss   sky130_fd_pr__nfet_01v8      w=0.65  l=0.15 ad=0.169  as=0.169  pd=1.82   ps=1.82   $ as inv_2
xn1       y       a       vss     vss   sky130_fd_pr__nfet_01v8      w=0.65  l=0.15 ad=0.169  as=0.169  pd=1.82   ps=1.82   $ as inv_2
xp0       y       a       vdd     vdd   sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15 ad=0.26   as=0.26   pd=2.52   ps=2.52   $ as inv_2
xp1       y       a       vdd     vdd   sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15 ad=0.26   as=0.26   pd=2.52   ps=2.52   $ as inv_2
.ends bench_inv2

* -----------------------------------------------------------------------------
* Reference and feedback edges
* -----------------------------------------------------------------------------
* The feedback period is 10 ps longer than the reference, so the phase error
* steps by 10 ps a cycle, from -700 ps in cycle 0 to +700 ps in cycle 140.
.param tref   = 20n
.param tstep  = 10p
.param error0 = -700p
vdvdd dvdd 0 {vdd}
vbuf  vbuf 0 {vdd}

* Every ideal source that drives only gates gets a series resistor. Without
* it the branch current of the source is pure gate charge, and its Newton
* test collapsed the time step near coincident edges.
vref  refpulse 0 pulse(0 {vdd} 5n 100p 100p {tref/2-100p} {tref})
vfb   fbpulse  0 pulse(0 {vdd} {5n+error0} 100p 100p {tref/2-100p} {tref+tstep})
rref  refpulse refsrc 50
rfb   fbpulse  fbsrc  50
xr1   refsrc refb1 vbuf 0 bench_inv2
xr2   refb1  ref   vbuf 0 bench_inv2
xf1   fbsrc  fbb1  vbuf 0 bench_inv2
xf2   fbb1   fb    vbuf 0 bench_inv2

* -----------------------------------------------------------------------------
* Detector with the pump and filter as load
* -----------------------------------------------------------------------------
xpfd  ref fb up upb dn dnb fine_ok coarse_ok dvdd 0 pfd

vavdd avdd   0 {vdd}
vhigh high   0 {vdd}
vlow  low    0 0
rhigh high   tiehi 1k
rlow  low    tielo 1k
vvco  ibias_vco 0 0.85
vmon  ibias_mon 0 0.85
vcmp  ibias_cmp 0 0.85
xbias tiehi ibias_cp ibias_vco ibias_mon ibias_cmp vmid avdd 0 bias
xcp   up upb dn dnb tiehi tiehi tiehi tiehi tielo
+     tielo tielo tielo tielo tielo tielo tielo vctrl ibias_cp avdd 0 cp
xlpf  vctrl vmid tielo avdd 0 lpf
.ic v(vctrl)={vdd/2} v(xlpf.zero)={vdd/2}

.control
set num_threads=1
tran 20p 2.85u 0 100p

* -----------------------------------------------------------------------------
* Window edges
* -----------------------------------------------------------------------------
* fine_ok and coarse_ok take each cycle's result on the falling reference
* edge 10 ns into the cycle, so a change seen in cycle k reports cycle k.
* Cycle 70 is the zero-error cycle.
let half = v(dvdd)[0] / 2
set halfv = "$&half"
meas tran tfine_on    when v(fine_ok)=$halfv   rise=1
meas tran tfine_off   when v(fine_ok)=$halfv   fall=1 td=1.41u
meas tran tcoarse_on  when v(coarse_ok)=$halfv rise=1
meas tran tcoarse_off when v(coarse_ok)=$halfv fall=1 td=1.41u

* Pulse widths at zero error
meas tran upw trig v(up) val=$halfv rise=1 td=1.403u targ v(up) val=$halfv fall=1 td=1.403u
meas tran dnw trig v(dn) val=$halfv rise=1 td=1.403u targ v(dn) val=$halfv fall=1 td=1.403u

let kfon  = floor((tfine_on    - 15n) / 20n)
let kfoff = floor((tfine_off   - 15n) / 20n)
let kcon  = floor((tcoarse_on  - 15n) / 20n)
let kcoff = floor((tcoarse_off - 15n) / 20n)
let fine_lo   = 1e12 * abs(-700e-12 + 10e-12 * (kfon  - 0.5))
let fine_hi   = 1e12 * abs(-700e-12 + 10e-12 * (kfoff - 0.5))
let coarse_lo = 1e12 * abs(-700e-12 + 10e-12 * (kcon  - 0.5))
let coarse_hi = 1e12 * abs(-700e-12 + 10e-12 * (kcoff - 0.5))
let min_pulse = 1e12 * min(upw, dnw)

* Detector power over ten cycles around zero error
meas tran idvdd avg i(vdvdd) from=1.305u to=1.505u
let power = -1e6 * idvdd * v(dvdd)[0]
echo "fine_window_ps = $&fine_lo"
echo "fine_window_ps = $&fine_hi"
echo "coarse_window_ps = $&coarse_lo"
echo "coarse_window_ps = $&coarse_hi"
echo "min_pulse_ps = $&min_pulse"
echo "power_uw = $&power"
.endc

.end
