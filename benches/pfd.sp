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
* Monitor inputs
* -----------------------------------------------------------------------------
* Copy of the input stage of tmon_edge with zero low, as far as the second
* gate. The whole cell gives the same edges on ref and fb within 1 ps, and
* took 40 % more CPU time in a probe.
.subckt bench_monitor_inputs ref fb dvdd dvss
xzinv_p   zerob   dvss    dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xzinv_n   zerob   dvss    dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42   ps=1.42   $ as tmon_edge
xzbuf_p   zeroi   zerob   dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xzbuf_n   zeroi   zerob   dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42   ps=1.42   $ as tmon_edge
xtref_n   fsel    zeroi   ref     dvss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xtref_p   fsel    zerob   ref     dvdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.49   as=0.49   pd=3.94   ps=3.94   $ as tmon_edge
xtfb_n    fsel    zerob   fb      dvss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xtfb_p    fsel    zeroi   fb      dvdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.49   as=0.49   pd=3.94   ps=3.94   $ as tmon_edge
xtdr_n    rdum    zerob   ref     dvss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xtdr_p    rdum    zeroi   ref     dvdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.49   as=0.49   pd=3.94   ps=3.94   $ as tmon_edge
xtdf_n    rdum    zeroi   fb      dvss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xtdf_p    rdum    zerob   fb      dvdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.49   as=0.49   pd=3.94   ps=3.94   $ as tmon_edge
xdb1_p    fsb     fsel    dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xdb1_n    fsb     fsel    dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42   ps=1.42   $ as tmon_edge
xdb4_p    fsc     fsb     dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xdb4_n    fsc     fsb     dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42   ps=1.42   $ as tmon_edge
xrdum_p   rdumb   rdum    dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xrdum_n   rdumb   rdum    dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42   ps=1.42   $ as tmon_edge
xrdum2_p  rdumc   rdumb   dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xrdum2_n  rdumc   rdumb   dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42   ps=1.42   $ as tmon_edge
xrb1_p    rib     ref     dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xrb1_n    rib     ref     dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42   ps=1.42   $ as tmon_edge
xrb2_p    ri      rib     dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xrb2_n    ri      rib     dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42   ps=1.42   $ as tmon_edge
xfwic_p   fw_cb   rib     dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xfwic_n   fw_cb   rib     dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42   ps=1.42   $ as tmon_edge
xgs_p     gs      rib     dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ gate pair of the strobe gate
xgs_n     gs      rib     dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ gate pair of the strobe gate
xfbdum_p  fbdum   fb      dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xfbdum_n  fbdum   fb      dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42   ps=1.42   $ as tmon_edge
xfbla_p   fbla    fbdum   dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xfbla_n   fbla    fbdum   dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42   ps=1.42   $ as tmon_edge
xfblb_p   fblb    fbdum   dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xfblb_n   fblb    fbdum   dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42   ps=1.42   $ as tmon_edge
xfblc_p   fblc    fbdum   dvdd    dvdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
xfblc_n   fblc    fbdum   dvss    dvss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26   ps=2.26   $ as tmon_edge
cw_zeroi  zeroi   dvss    1f
cw_zerob  zerob   dvss    1f
cw_fsel   fsel    dvss    1f
cw_fsb    fsb     dvss    0.5f
cw_rdum   rdum    dvss    1f
cw_rdumb  rdumb   dvss    0.5f
cw_rdumc  rdumc   dvss    1f
cw_rib    rib     dvss    2f
cw_ri     ri      dvss    2f
cw_fbdum  fbdum   dvss    2f
cw_fbla   fbla    dvss    0.5f
cw_fblb   fblb    dvss    0.5f
cw_fblc   fblc    dvss    0.5f
.ends bench_monitor_inputs

* -----------------------------------------------------------------------------
* Reference, feedback and enable
* -----------------------------------------------------------------------------
* The reference starts high and falls at 1 ns, en rises just after, and
* cycle k runs from the rising reference edge at 20k - 9 ns to the read
* 1.5 ns after the falling edge. vfbt gives the feedback at zero error in the
* settling run. vfb gives four cycles in each trial of the search, each
* pulse shifted by its own phase error.
* The feedback is the divider's pulse, one clk2 period long. At N = 24 it is
* high for 3.37 ns at the detector, and the two inverters take about 40 ps
* off the source's high time at tt. The longest pulse, at N = 15, is 9.33 ns
* (fbhigh = 9.37n).
.param tref     = 20n
.param fbhigh   = 3.41n
.param fbsettle = 0
.param fbsearch = 0
.param vcinit   = 0
vdvdd dvdd 0 {vdd}
vbuf  vbuf 0 {vdd}

* Every ideal source that drives only gates gets a series resistor. Without
* it the branch current of the source is pure gate charge, and its Newton
* test collapsed the time step near coincident edges.
vref  refpulse 0 pulse({vdd} 0 1n 100p 100p {tref/2-100p} {tref})
vfbt  fbpulse  fbtrial pulse(0 {fbsettle} 11n 100p 100p {fbhigh-100p} {tref})
vfb   fbtrial  0 pwl(0 0
+ 11n 0 11.1n {fbsearch} {11n+fbhigh} {fbsearch} {11.1n+fbhigh} 0
+ 31n 0 31.1n {fbsearch} {31n+fbhigh} {fbsearch} {31.1n+fbhigh} 0
+ 51n 0 51.1n {fbsearch} {51n+fbhigh} {fbsearch} {51.1n+fbhigh} 0
+ 71n 0 71.1n {fbsearch} {71n+fbhigh} {fbsearch} {71.1n+fbhigh} 0)
ven   enpulse  0 pwl(0 0 1.2n 0 1.3n {vdd})
rref  refpulse refsrc 50
rfb   fbpulse  fbsrc  50
ren   enpulse  en     1k
xr1   refsrc refb1 vbuf 0 bench_inv2
xr2   refb1  ref   vbuf 0 bench_inv2
xf1   fbsrc  fbb1  vbuf 0 bench_inv2
xf2   fbb1   fb    vbuf 0 bench_inv2

* Monitor and top-level wires as loads, as in the loop
xmon   ref fb dvdd 0 bench_monitor_inputs
cw_ref ref 0 5f
cw_fb  fb  0 5f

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
* so the time step is held tighter. KLU gave the same figures as the default
* solver at the three corners in 11 to 18 % less CPU time.
.option trtol=1
.option klu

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
alterparam fbsettle = $vsupplyv
reset
option trtol=3
tran 10p 300n 0 2n
let supply = v(dvdd)[0]
let half = supply / 2
let low10 = supply / 10
let high90 = 0.9 * supply
set halfv = "$&half"
set low10v = "$&low10"
set high90v = "$&high90"
meas tran vc_early avg v(xpfd.vc) from=220n to=260n
meas tran vc_late  avg v(xpfd.vc) from=260n to=300n
meas tran upw trig v(up) val=$halfv rise=1 td=270n targ v(up) val=$halfv fall=1 td=270n
meas tran dnw trig v(dn) val=$halfv rise=1 td=270n targ v(dn) val=$halfv fall=1 td=270n
meas tran idvdd avg i(vdvdd) from=271n to=291n
meas tran fine0   find v(fine_ok)   at=282.5n
meas tran coarse0 find v(coarse_ok) at=282.5n
meas tran refrise trig v(ref) val=$low10v rise=1 td=270n targ v(ref) val=$high90v rise=1 td=270n
meas tran fbrise  trig v(fb)  val=$low10v rise=1 td=270n targ v(fb)  val=$high90v rise=1 td=270n
meas tran fbhi    trig v(fb) val=$halfv rise=1 td=270n targ v(fb) val=$halfv fall=1 td=270n
let min_pulse = 1e12 * min(upw, dnw)
let power = -1e6 * idvdd * supply
let servo_step = 1e3 * (vc_late - vc_early)
let ref_rise = 1e12 * refrise
let fb_rise = 1e12 * fbrise
let fb_high = 1e9 * fbhi
set min_pulse_v = "$&min_pulse"
set power_v = "$&power"
set servo_step_v = "$&servo_step"
set ref_rise_v = "$&ref_rise"
set fb_rise_v = "$&fb_rise"
set fb_high_v = "$&fb_high"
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
* three trials, so the fourth stops after cycle 2. Each trial starts from the
* settled vc. The pulses are moved by an alter between trials, so that the
* netlist is read only once for the whole search.
alterparam vcinit = $vc_v
alterparam fbsettle = 0
alterparam fbsearch = $vsupplyv
reset
let zero_plan = @vfb[pwl]
let offsets = 0 * vector(4)
let edge_error = 0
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
  set mid1_v = "$&mid1"
  set mid2_v = "$&mid2"
  set mid3_v = "$&mid3"
  set mid4_v = "$&mid4"
  let offsets[0] = mid1
  let offsets[1] = 0 - mid2
  let offsets[2] = mid3
  let offsets[3] = 0 - mid4
  let plan = zero_plan
  let point = 0
  while point < 32
    let plan[2 + point] = zero_plan[2 + point] + offsets[floor(point / 8)]
    let point = point + 2
  end
  alter @vfb[pwl] = plan
  if $trial lt 4
    tran 10p 83n 0 2n
    set cycles = 4
  else
    tran 10p 43n 0 2n
    set cycles = 2
  end

  * Flags, and each feedback edge against its reference edge at the detector.
  * A failed measure keeps the value it had, so a missing edge reads 1 s off.
  let skew1 = 1
  let skew2 = 1
  let skew3 = 1
  let skew4 = 1
  meas tran in1 find v(fine_ok)   at=22.5n
  meas tran in2 find v(fine_ok)   at=42.5n
  meas tran skew1 trig v(ref) val=$halfv rise=1 targ v(fb) val=$halfv rise=1
  meas tran skew2 trig v(ref) val=$halfv rise=2 targ v(fb) val=$halfv rise=2
  let edge_error = max(edge_error, abs(skew1 - offsets[0]))
  let edge_error = max(edge_error, abs(skew2 - offsets[1]))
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
  if $cycles eq 4
    meas tran in3 find v(coarse_ok) at=62.5n
    meas tran in4 find v(coarse_ok) at=82.5n
    meas tran skew3 trig v(ref) val=$halfv rise=3 targ v(fb) val=$halfv rise=3
    meas tran skew4 trig v(ref) val=$halfv rise=4 targ v(fb) val=$halfv rise=4
    let edge_error = max(edge_error, abs(skew3 - offsets[2]))
    let edge_error = max(edge_error, abs(skew4 - offsets[3]))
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
  let edge_error_ps = 1e12 * edge_error
  set edge_error_v = "$&edge_error_ps"
  destroy all
  let next = $trial + 1
  set trial = "$&next"
end
let fine_late    = 1e12 * ($lo1 + $hi1) / 2
let fine_early   = 1e12 * ($lo2 + $hi2) / 2
let coarse_late  = 1e12 * ($lo3 + $hi3) / 2
let coarse_early = 1e12 * ($lo4 + $hi4) / 2

* The detector's two inputs pull each other by about 3 ps. A feedback edge
* more than 10 ps off its offset means that the search did not test what it
* planned, so its windows are not printed.
echo "edge_error_ps = $edge_error_v"
if $edge_error_v lt 10
  echo "fine_window_ps = $&fine_early"
  echo "fine_window_ps = $&fine_late"
  echo "coarse_window_ps = $&coarse_early"
  echo "coarse_window_ps = $&coarse_late"
else
  echo "pfd bench: a feedback edge is off its planned offset, no windows"
end
echo "min_pulse_ps = $min_pulse_v"
echo "power_uw = $power_v"
echo "servo_step_mv = $servo_step_v"
echo "ref_rise_ps = $ref_rise_v"
echo "fb_rise_ps = $fb_rise_v"
echo "fb_high_ns = $fb_high_v"
rusage all
.endc

.end
