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
* Reference, feedback and enable
* -----------------------------------------------------------------------------
* A trial is four reference cycles, each with its own phase error e1 to e4,
* so that the four window edges are searched side by side. The reference
* starts high, en rises just after its falling edge at 1 ns, and cycle k
* runs from the rising edge at 20k - 9 ns, where the feedback rises e_k
* later, to the read 1.5 ns after the falling edge. The feedback stays high
* for 12 ns, as the divider's output does at N = 12, so it is still high when
* the detector clears its edge flops. For the settling run, vfbt continues
* the feedback at zero error from the fifth cycle on.
.param tref = 20n
.param e1 = 0
.param e2 = 0
.param e3 = 0
.param e4 = 0
.param fbtail = 0
.param vcinit = 0
vdvdd dvdd 0 {vdd}
vbuf  vbuf 0 {vdd}

* Every ideal source that drives only gates gets a series resistor. Without
* it the branch current of the source is pure gate charge, and its Newton
* test collapsed the time step near coincident edges.
vref  refpulse 0 pulse({vdd} 0 1n 100p 100p {tref/2-100p} {tref})
vfbt  fbpulse  fbtrial pulse(0 {fbtail} 91n 100p 100p 11.9n {tref})
vfb   fbtrial  0 pwl(0 0
+ {11n+e1} 0 {11.1n+e1} {vdd} {23n+e1} {vdd} {23.1n+e1} 0
+ {31n+e2} 0 {31.1n+e2} {vdd} {43n+e2} {vdd} {43.1n+e2} 0
+ {51n+e3} 0 {51.1n+e3} {vdd} {63n+e3} {vdd} {63.1n+e3} 0
+ {71n+e4} 0 {71.1n+e4} {vdd} {83n+e4} {vdd} {83.1n+e4} 0)
ven   enpulse  0 pwl(0 0 1.2n 0 1.3n {vdd})
rref  refpulse refsrc 50
rfb   fbpulse  fbsrc  50
ren   enpulse  en     1k
xr1   refsrc refb1 vbuf 0 bench_inv2
xr2   refb1  ref   vbuf 0 bench_inv2
xf1   fbsrc  fbb1  vbuf 0 bench_inv2
xf2   fbb1   fb    vbuf 0 bench_inv2

* -----------------------------------------------------------------------------
* Detector with the pump as load
* -----------------------------------------------------------------------------
* The pump's switches are the detector's load. Its bias current comes from a
* bench source and vctrl is held at mid-rail, because the bias cell and the
* filter only cost time here.
xpfd  ref fb en up upb dn dnb fine_ok coarse_ok dvdd 0 pfd

vavdd avdd   0 {vdd}
vhigh high   0 {vdd}
vlow  low    0 0
rhigh high   tiehi 1k
rlow  low    tielo 1k
ibias avdd   ibias_cp 10u
vctl  vctrl  0 {vdd/2}
xcp   up upb dn dnb tiehi tiehi tiehi tiehi tielo
+     tielo tielo tielo tielo tielo tielo tielo vctrl ibias_cp avdd 0 cp

* Each trial starts with the window servo where the settling run left it.
.ic v(xpfd.vc) = {vcinit}

* The window edges move by up to 25 ps with the default truncation error,
* so the time step is held tighter.
.option trtol=1

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Settling run: servo, windows, pulse widths and power at zero error
* -----------------------------------------------------------------------------
* The servo starts from its preset and the feedback runs on at zero error for
* 300 ns. The figures come from the last cycles, and vc from the last two
* replica cycles. The run takes a truncation error factor of 3, which cut its
* Newton iterations by a third at tt_027C_1v80 and moved vc by 0.1 mV. The
* default of 7 took more iterations than 1 at ff_n40C_1v89. Each reset reloads
* the netlist options, so the trials are back at trtol=1.
op
let vpreset = v(xpfd.pgate)
let vsupply = v(dvdd)
set vpresetv = "$&vpreset"
set vsupplyv = "$&vsupply"
alterparam vcinit = $vpresetv
alterparam fbtail = $vsupplyv
reset
option trtol=3
tran 10p 300n 0 2n
let supply = v(dvdd)[0]
let half = supply / 2
set halfv = "$&half"
meas tran vc_early avg v(xpfd.vc) from=220n to=260n
meas tran vc_late  avg v(xpfd.vc) from=260n to=300n
meas tran upw trig v(up) val=$halfv rise=1 td=270n targ v(up) val=$halfv fall=1 td=270n
meas tran dnw trig v(dn) val=$halfv rise=1 td=270n targ v(dn) val=$halfv fall=1 td=270n
meas tran idvdd avg i(vdvdd) from=271n to=291n
meas tran fine0   find v(fine_ok)   at=282.5n
meas tran coarse0 find v(coarse_ok) at=282.5n
let min_pulse = 1e12 * min(upw, dnw)
let power = -1e6 * idvdd * supply
let servo_step = 1e3 * (vc_late - vc_early)
set min_pulse_v = "$&min_pulse"
set power_v = "$&power"
set servo_step_v = "$&servo_step"
set vc_v = "$&vc_late"
if fine0 lt half or coarse0 lt half
  echo "pfd bench: a window flag is low at zero phase error"
end
destroy all

* -----------------------------------------------------------------------------
* Window edges
* -----------------------------------------------------------------------------
* Each edge is found by bisection, from 60 to 100 ps for the fine window and
* from 320 to 480 ps for the coarse one, in steps of 2.5 and 20 ps. A window
* outside its range reads as the nearer end, which lies on the same side of
* every row limit. Cycle 1 and 2 hold the fine window with the feedback late
* and early, cycle 3 and 4 the coarse window. The coarse search ends after
* three trials, so the fourth stops after cycle 2.
alterparam vcinit = $vc_v
alterparam fbtail = 0
set lo1 = 60e-12
set lo2 = 60e-12
set lo3 = 320e-12
set lo4 = 320e-12
set hi1 = 100e-12
set hi2 = 100e-12
set hi3 = 480e-12
set hi4 = 480e-12
set trial = 1
repeat 4
  let mid1 = ($lo1 + $hi1) / 2
  let mid2 = ($lo2 + $hi2) / 2
  let mid3 = ($lo3 + $hi3) / 2
  let mid4 = ($lo4 + $hi4) / 2
  let early2 = -mid2
  let early4 = -mid4
  set mid1_v = "$&mid1"
  set mid2_v = "$&mid2"
  set mid3_v = "$&mid3"
  set mid4_v = "$&mid4"
  set early2_v = "$&early2"
  set early4_v = "$&early4"
  alterparam e1 = $mid1_v
  alterparam e2 = $early2_v
  alterparam e3 = $mid3_v
  alterparam e4 = $early4_v
  reset
  if $trial lt 4
    tran 10p 83n 0 2n
  else
    tran 10p 43n 0 2n
  end
  meas tran in1 find v(fine_ok)   at=22.5n
  meas tran in2 find v(fine_ok)   at=42.5n
  if in1 gt $halfv
    set lo1 = $mid1_v
  else
    set hi1 = $mid1_v
  end
  if in2 gt $halfv
    set lo2 = $mid2_v
  else
    set hi2 = $mid2_v
  end
  if $trial lt 4
    meas tran in3 find v(coarse_ok) at=62.5n
    meas tran in4 find v(coarse_ok) at=82.5n
    if in3 gt $halfv
      set lo3 = $mid3_v
    else
      set hi3 = $mid3_v
    end
    if in4 gt $halfv
      set lo4 = $mid4_v
    else
      set hi4 = $mid4_v
    end
  end
  destroy all
  let next = $trial + 1
  set trial = "$&next"
end
let fine_late    = 1e12 * ($lo1 + $hi1) / 2
let fine_early   = 1e12 * ($lo2 + $hi2) / 2
let coarse_late  = 1e12 * ($lo3 + $hi3) / 2
let coarse_early = 1e12 * ($lo4 + $hi4) / 2

echo "fine_window_ps = $&fine_early"
echo "fine_window_ps = $&fine_late"
echo "coarse_window_ps = $&coarse_early"
echo "coarse_window_ps = $&coarse_late"
echo "min_pulse_ps = $min_pulse_v"
echo "power_uw = $power_v"
echo "servo_step_mv = $servo_step_v"
rusage all
.endc

.end
