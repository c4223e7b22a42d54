* pump.sp      Charge-pump current match, level and trim unit
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
ven   en   0 {vdd}
vvco  ibias_vco 0 0.85
vmon  ibias_mon 0 0.85
vcmp  ibias_cmp 0 0.85
xbias en ibias_cp ibias_vco ibias_mon ibias_cmp vmid avdd 0 bias

* -----------------------------------------------------------------------------
* Pump at code 7, trim 0
* -----------------------------------------------------------------------------
vup   up   0 {vdd}
vupb  upb  0 0
vdn   dn   0 0
vdnb  dnb  0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 {vdd}
vicp2 icp2 0 {vdd}
vicp3 icp3 0 0
vt0   t0   0 0
vt1   t1   0 0
vt2   t2   0 0
vt3   t3   0 0
vt4   t4   0 0
vt5   t5   0 0
vt6   t6   0 0
xcp   up upb dn dnb en icp0 icp1 icp2 icp3 t0 t1 t2 t3 t4 t5 t6 vctrl ibias_cp avdd 0 cp

* -----------------------------------------------------------------------------
* Filter as load
* -----------------------------------------------------------------------------
* Released for the current sweeps. The hold run afterwards selects vmid from
* 10 ns, the upper tap from 1 us and the lower tap from 2 us, with the forcing
* source cut off by its series resistor.
vhold  holdsrc 0 pwl(0 0 10n 0 11n {vdd})
vhup   upsrc   0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
vhdown downsrc 0 pwl(0 0 2u 0 2.001u {vdd})
rhold  holdsrc hold      1k
rhup   upsrc   hold_up   1k
rhdown downsrc hold_down 1k
xlpf   vctrl vmid hold hold_up hold_down avdd 0 lpf
vctl   vforce 0 0.9
rctl   vforce vctrl 1m
.ic v(vctrl)=0.45 v(xlpf.zero)=0.45

.control
set num_threads=1

* Window ends
op
let vd = v(avdd)
let vlo = 0.45
let vhi = vd - 0.45
let vstep = (vhi - vlo) / 8
let vmd = vd / 2
set vdv = "$&vd"
set vlov = "$&vlo"
set vhiv = "$&vhi"
set vstepv = "$&vstep"
set vmdv = "$&vmd"

* Up current over the window
dc vctl $vlov $vhiv $vstepv
let iup = vctl#branch
set upplot = $curplot

* Down current over the window
alter @vup[dc] = 0
alter @vupb[dc] = $vdv
alter @vdn[dc] = $vdv
alter @vdnb[dc] = 0
dc vctl $vlov $vhiv $vstepv
let idn = -vctl#branch
set dnplot = $curplot

* Trim at 0, +63 and -64 with both switches on the dummy
alter @vdn[dc] = 0
alter @vdnb[dc] = $vdv
alter @vctl[dc] = $vmdv
op
let itrim0 = vctl#branch
set zeroplot = $curplot
alter @vt0[dc] = $vdv
alter @vt1[dc] = $vdv
alter @vt2[dc] = $vdv
alter @vt3[dc] = $vdv
alter @vt4[dc] = $vdv
alter @vt5[dc] = $vdv
op
let itrimp = vctl#branch
set plusplot = $curplot
alter @vt0[dc] = 0
alter @vt1[dc] = 0
alter @vt2[dc] = 0
alter @vt3[dc] = 0
alter @vt4[dc] = 0
alter @vt5[dc] = 0
alter @vt6[dc] = $vdv
op
let itrimm = vctl#branch

* Figures, with a 250 ps reset pulse and a 20 ns reference period
let treset = 250e-12
let tref = 20e-9
let up = {$upplot}.iup
let dn = {$dnplot}.idn
let icp = (up[4] + dn[4]) / 2
let mismatch = 100 * vecmax(abs(up - dn)) / icp
let icp_ua = 1e6 * icp
let unit = ({$plusplot}.itrimp - itrimm) / 127
let trim_unit_na = 1e9 * unit
let ioffset = {$zeroplot}.itrim0
let imiss = up[4] - dn[4]
let spe_ps = 0 - 1e12 * (ioffset * tref + imiss * treset) / icp
echo "mismatch_pct = $&mismatch"
echo "icp_ua = $&icp_ua"
echo "trim_unit_na = $&trim_unit_na"
echo "spe_ps = $&spe_ps"

* -----------------------------------------------------------------------------
* Hold taps
* -----------------------------------------------------------------------------
* The step from vmid + 0.1 V to vmid - 0.1 V sets the gain count, so its
* span and its settling to 1 mV on C1 are the figures.
alter @vt6[dc] = 0
alter rctl = 1e12
tran 2n 4u 0 20n
meas tran vmid_end find v(vmid)  at=3.99u
meas tran vmid_held find v(vctrl) at=0.99u
meas tran vmid_ref  find v(vmid)  at=0.99u
meas tran vup_held  find v(vctrl) at=1.99u
meas tran vup_ref   find v(vmid)  at=1.99u
meas tran vdown_end find v(vctrl) at=3.99u
let hold_mid_mv  = 1e3 * (vmid_held - vmid_ref)
let hold_up_mv   = 1e3 * (vup_held - vup_ref)
let hold_down_mv = 1e3 * (vmid_end - vdown_end)
let hold_span_mv = 1e3 * (vup_held - vdown_end)
let settled = vdown_end + 1e-3
meas tran tsettle when v(vctrl)=$&settled fall=last
let hold_settle_ns = 1e9 * (tsettle - 2e-6)
echo "hold_mid_mv = $&hold_mid_mv"
echo "hold_up_mv = $&hold_up_mv"
echo "hold_down_mv = $&hold_down_mv"
echo "hold_span_mv = $&hold_span_mv"
echo "hold_settle_ns = $&hold_settle_ns"
.endc

.end
