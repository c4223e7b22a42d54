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
* Pump at the nominal code 9, trim 0
* -----------------------------------------------------------------------------
vup   up   0 {vdd}
vupb  upb  0 0
vdn   dn   0 0
vdnb  dnb  0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vicp2 icp2 0 0
vicp3 icp3 0 {vdd}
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

* Match at the lowest and highest codes the band search sets
foreach codev 3 15
  let bit = 0
  while bit < 4
    let level = $vdv * (floor($codev / 2 ^ bit) - 2 * floor($codev / 2 ^ (bit + 1)))
    set bitv = "$&bit"
    set levelv = "$&level"
    alter @vicp{$bitv}[dc] = $levelv
    let bit = bit + 1
  end
  alter @vup[dc] = $vdv
  alter @vupb[dc] = 0
  alter @vdn[dc] = 0
  alter @vdnb[dc] = $vdv
  dc vctl $vlov $vhiv $vstepv
  let iup_code = vctl#branch
  set upcode = $curplot
  alter @vup[dc] = 0
  alter @vupb[dc] = $vdv
  alter @vdn[dc] = $vdv
  alter @vdnb[dc] = 0
  dc vctl $vlov $vhiv $vstepv
  let idn_code = -vctl#branch
  let iup_code = {$upcode}.iup_code
  let mean_code = (iup_code[4] + idn_code[4]) / 2
  let match_code = 100 * vecmax(abs(iup_code - idn_code)) / mean_code
  set mismatch_{$codev}v = "$&match_code"
  destroy $curplot
  destroy $upcode
end
alter @vicp0[dc] = $vdv
alter @vicp1[dc] = 0
alter @vicp2[dc] = 0
alter @vicp3[dc] = $vdv

* Trim DAC, every code from -64 to +63 with both switches on the dummy. Each
* code is an operating point, and only scalars are kept between them.
alter @vdn[dc] = 0
alter @vdnb[dc] = $vdv
alter @vctl[dc] = $vmdv
set monotonic_errors = 0
set previousv = 0
let code = -64
while code < 64
  let word = code
  if code lt 0
    let word = code + 128
  end
  set codev = "$&code"
  set wordv = "$&word"
  let bit = 0
  while bit < 7
    let level = $vdv * (floor(word / 2 ^ bit) - 2 * floor(word / 2 ^ (bit + 1)))
    set bitv = "$&bit"
    set levelv = "$&level"
    alter @vt{$bitv}[dc] = $levelv
    let bit = bit + 1
  end
  op
  let itrim = vctl#branch
  set itrimv = "$&itrim"
  if $codev gt -64
    if $itrimv le $previousv
      let errors = $monotonic_errors + 1
      set monotonic_errors = "$&errors"
    end
  end
  set previousv = $itrimv
  set itrim_{$wordv} = $itrimv
  destroy $curplot
  let code = $codev + 1
end

* Figures, with a 250 ps reset pulse and a 20 ns reference period
let treset = 250e-12
let tref = 20e-9
let up = {$upplot}.iup
let dn = {$dnplot}.idn
let icp = (up[4] + dn[4]) / 2
let mismatch = 100 * vecmax(abs(up - dn)) / icp
let icp_ua = 1e6 * icp
let unit = ($itrim_63 - $itrim_64) / 127
let trim_unit_na = 1e9 * unit
let ioffset = $itrim_0
let trim_zero_na = 1e9 * ioffset
let trim_bit0_u = ($itrim_1 - $itrim_0) / unit
let trim_bit1_u = ($itrim_2 - $itrim_0) / unit
let trim_bit2_u = ($itrim_4 - $itrim_0) / unit
let trim_bit3_u = ($itrim_8 - $itrim_0) / unit
let trim_bit4_u = ($itrim_16 - $itrim_0) / unit
let trim_bit5_u = ($itrim_32 - $itrim_0) / unit
let trim_bit6_u = ($itrim_0 - $itrim_64) / unit
let trim_zero_u = abs(ioffset / unit)
let weights = 0 * vector(7)
let weights[0] = abs(trim_bit0_u - 1)
let weights[1] = abs(trim_bit1_u - 2)
let weights[2] = abs(trim_bit2_u - 4)
let weights[3] = abs(trim_bit3_u - 8)
let weights[4] = abs(trim_bit4_u - 16)
let weights[5] = abs(trim_bit5_u - 32)
let weights[6] = abs(trim_bit6_u - 64)
let trim_weight_error_u = vecmax(weights)
let imiss = up[4] - dn[4]
let spe_ps = 0 - 1e12 * (ioffset * tref + imiss * treset) / icp
echo "mismatch_pct = $&mismatch"
echo "mismatch_code3_pct = $mismatch_3v"
echo "mismatch_code15_pct = $mismatch_15v"
echo "icp_ua = $&icp_ua"
echo "trim_unit_na = $&trim_unit_na"
echo "trim_zero_na = $&trim_zero_na"
echo "trim_bit0_u = $&trim_bit0_u"
echo "trim_bit1_u = $&trim_bit1_u"
echo "trim_bit2_u = $&trim_bit2_u"
echo "trim_bit3_u = $&trim_bit3_u"
echo "trim_bit4_u = $&trim_bit4_u"
echo "trim_bit5_u = $&trim_bit5_u"
echo "trim_bit6_u = $&trim_bit6_u"
echo "trim_zero_u = $&trim_zero_u"
echo "trim_weight_error_u = $&trim_weight_error_u"
echo "trim_monotonic_errors = $monotonic_errors"
echo "spe_ps = $&spe_ps"

* -----------------------------------------------------------------------------
* Hold taps
* -----------------------------------------------------------------------------
* The step from vmid + 0.1 V to vmid - 0.1 V sets the gain count, so its
* span and its settling to 1 mV on C1 are the figures.
alter @vt0[dc] = 0
alter @vt1[dc] = 0
alter @vt2[dc] = 0
alter @vt3[dc] = 0
alter @vt4[dc] = 0
alter @vt5[dc] = 0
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
