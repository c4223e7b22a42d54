* pump.sp      Charge-pump match, trim, hold and memory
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
* Supplies and bias
* -----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vbuf  vbuf 0 {vdd}
ven   en   0 {vdd}
xbias en ibias_cp ibias_vco ibias_mon ibias_cmp vmid avdd 0 bias

* Outputs for the other cells, loaded by diodes as in the model's fixtures
xdvco     ibias_vco ibias_vco 0   0     sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ as the fit's fixtures, 10 uA
xdmon     ibias_mon ibias_mon 0   0     sky130_fd_pr__nfet_01v8      w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ as the fit's fixtures, 20 uA
xdcmp     ibias_cmp ibias_cmp 0   0     sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ as the fit's fixtures, 10 uA

* -----------------------------------------------------------------------------
* Reference, feedback and detector
* -----------------------------------------------------------------------------
* Held low until the memory run loads its edges.
vref   refpulse 0 pwl(0 0 1 0)
vfb    fbpulse  0 pwl(0 0 1 0)
vpen   penpulse 0 pwl(0 0 1 0)
rref   refpulse refsrc 50
rfb    fbpulse  fbsrc  50
rpen   penpulse pen    1k
xr1    refsrc refb1 vbuf 0 bench_inv2
xr2    refb1  ref   vbuf 0 bench_inv2
xf1    fbsrc  fbb1  vbuf 0 bench_inv2
xf2    fbb1   fb    vbuf 0 bench_inv2
xpfd   ref fb pen up upb dn dnb fine_ok coarse_ok dvdd 0 pfd

* -----------------------------------------------------------------------------
* Pump at the nominal code 9, trim 0
* -----------------------------------------------------------------------------
* The static drives hold the switches through 1 Ohm against the detector's
* idle outputs, and are cut off for the memory run.
vup   upsrc   0 {vdd}
vupb  upbsrc  0 0
vdn   dnsrc   0 0
vdnb  dnbsrc  0 {vdd}
rup   upsrc   up   1
rupb  upbsrc  upb  1
rdn   dnsrc   dn   1
rdnb  dnbsrc  dnb  1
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
xcp   up upb dn dnb en icp0 icp1 icp2 icp3 t0 t1 t2 t3 t4 t5 t6 cpout ibias_cp avdd 0 cp
vsense cpout vctrl 0

* -----------------------------------------------------------------------------
* Filter as load
* -----------------------------------------------------------------------------
* Released and forced for the DC points. The hold run selects vmid from
* 10 ns, the upper tap from 1 us and the lower tap from 2 us, with the
* forcing source cut off by its series resistor.
vhold  holdsrc 0 pwl(0 0 10n 0 11n {vdd})
vhup   upsel   0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
vhdown downsel 0 pwl(0 0 2u 0 2.001u {vdd})
rhold  holdsrc hold      1k
rhup   upsel   hold_up   1k
rhdown downsel hold_down 1k
xlpf   vctrl vmid hold hold_up hold_down avdd 0 lpf
vctl   vforce 0 0.45
rctl   vforce vctrl 1m
.ic v(vctrl)=0.45 v(xlpf.zero)=0.45

.control
set num_threads=1

* The kit is read in HSPICE compatibility, where every DC point is solved
* from scratch, and the pump's buffer always needs gmin stepping there. The
* DC points are therefore kept few, skip the plain Newton attempt that fails
* anyway, and KLU factors the matrix.
option klu noopiter

* Window and result arrays, made before the first analysis so that they last
let vd = @vavdd[dc]
let vlo = 0.45
let vhi = vd - 0.45
let vmd = vd / 2
let vstep = (vhi - vlo) / 4
let worst = 0 * vector(3)
let change = 0 * vector(3)
let tracking = 0 * vector(3)
let upmid = 0 * vector(3)
let itrim = 0 * vector(128)
let reads = 0 * vector(9)
let zero = 0
let bits = 0 * vector(7)
let word127 = 0
let count = 0
let codeset = 0
set vdv = "$&vd"
set vlov = "$&vlo"
set vhiv = "$&vhi"
set vmdv = "$&vmd"
set vstepv = "$&vstep"

* -----------------------------------------------------------------------------
* Current match
* -----------------------------------------------------------------------------
* At codes 9, 3 and 15 the up current alone is read at mid-window, and then
* the difference of up and down with both switches on vctrl at five levels
* over the window. Both branches are cascoded, so neither current depends on
* where the other is steered. The match is a share of Icp at mid-window, and
* its change across the window is the largest minus the least.
foreach codev 9 3 15
  let bit = 0
  while bit < 4
    let level = vd * (floor($codev / 2 ^ bit) - 2 * floor($codev / 2 ^ (bit + 1)))
    set bitv = "$&bit"
    set levelv = "$&level"
    alter vicp{$bitv} dc = $levelv
    let bit = bit + 1
  end
  alter vup dc = $vdv
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vdv
  alter vctl dc = $vmdv
  op
  let upmid[codeset] = i(vsense)
  let tracking[codeset] = 1e3 * abs(v(xcp.dummy) - v(vctrl))
  destroy $curplot
  alter vdn dc = $vdv
  alter vdnb dc = 0
  dc vctl $vlov $vhiv $vstepv
  let difference = i(vsense)
  let icp = upmid[codeset] - difference[2] / 2
  let match = 100 * difference / icp
  let worst[codeset] = vecmax(abs(match))
  let change[codeset] = vecmax(match) - vecmin(match)
  if codeset eq 0
    let icp_nominal = icp
    let miss_nominal = difference[2]
    set icpv = "$&icp_nominal"
    set missv = "$&miss_nominal"
  end
  destroy $curplot
  let codeset = codeset + 1
end
let mismatch_pct = worst[0]
let mismatch_code3_pct = worst[1]
let mismatch_code15_pct = worst[2]
let match_change_pct = vecmax(change)
let icp_ua = 1e6 * $icpv
let buffer_error_mv = vecmax(tracking)
echo "mismatch_pct = $&mismatch_pct"
echo "mismatch_code3_pct = $&mismatch_code3_pct"
echo "mismatch_code15_pct = $&mismatch_code15_pct"
echo "match_change_pct = $&match_change_pct"
echo "icp_ua = $&icp_ua"
echo "buffer_error_mv = $&buffer_error_mv"

* -----------------------------------------------------------------------------
* Offset trim
* -----------------------------------------------------------------------------
* Code 9, both switches on the dummy, vctrl at mid-window. The units are
* steered between vctrl and the dummy, which the buffer holds at vctrl, so
* the bits add. Zero, each bit alone and the words 63 and 127 are read, every
* code from -64 to +63 is built from the first eight, and the last two check
* the sum.
alter vicp0 dc = $vdv
alter vicp1 dc = 0
alter vicp2 dc = 0
alter vicp3 dc = $vdv
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = 0
alter vdnb dc = $vdv
alter vctl dc = $vmdv
foreach wordv 0 1 2 4 8 16 32 64 127
  let bit = 0
  while bit < 7
    let level = vd * (floor($wordv / 2 ^ bit) - 2 * floor($wordv / 2 ^ (bit + 1)))
    set bitv = "$&bit"
    set levelv = "$&level"
    alter vt{$bitv} dc = $levelv
    let bit = bit + 1
  end
  op
  let reads[count] = i(vsense)
  destroy $curplot
  let count = count + 1
end
foreach bitv 0 1 2 3 4 5 6
  alter vt{$bitv} dc = 0
end
let zero = reads[0]
let bits = reads[1,7] - zero
let word127 = reads[8]

* Every code as the sum of its bits, code -64 at index 0
let word = 0
while word < 128
  let sum = zero
  let bit = 0
  while bit < 7
    let sum = sum + (floor(word / 2 ^ bit) - 2 * floor(word / 2 ^ (bit + 1))) * bits[bit]
    let bit = bit + 1
  end
  let index = word + 64
  if word ge 64
    let index = word - 64
  end
  let itrim[index] = sum
  let word = word + 1
end
let rises = itrim[1,127] - itrim[0,126]
let falls = rises le 0
let trim_monotonic_errors = mean(falls) * length(falls)
let unit = (itrim[127] - itrim[0]) / 127
let trim_unit_na = 1e9 * unit
let trim_zero_na = 1e9 * zero
let trim_bit0_u = bits[0] / unit
let trim_bit1_u = bits[1] / unit
let trim_bit2_u = bits[2] / unit
let trim_bit3_u = bits[3] / unit
let trim_bit4_u = bits[4] / unit
let trim_bit5_u = bits[5] / unit
let trim_bit6_u = 0 - bits[6] / unit
let trim_zero_u = abs(zero / unit)
let weights = 0 * vector(7)
let weights[0] = abs(trim_bit0_u - 1)
let weights[1] = abs(trim_bit1_u - 2)
let weights[2] = abs(trim_bit2_u - 4)
let weights[3] = abs(trim_bit3_u - 8)
let weights[4] = abs(trim_bit4_u - 16)
let weights[5] = abs(trim_bit5_u - 32)
let weights[6] = abs(trim_bit6_u - 64)
let trim_weight_error_u = vecmax(weights)
let trim_sum_error_u = abs(word127 - itrim[63]) / unit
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
echo "trim_sum_error_u = $&trim_sum_error_u"
echo "trim_monotonic_errors = $&trim_monotonic_errors"

* -----------------------------------------------------------------------------
* Hold taps
* -----------------------------------------------------------------------------
* The step from vmid + 0.1 V to vmid - 0.1 V sets the gain count, so its
* span and its settling to 1 mV on C1 are the figures.
alter rctl = 1e12
tran 2n 4u 0 20n
meas tran vmid_end  find v(vmid)  at=3.99u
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
destroy $curplot

* -----------------------------------------------------------------------------
* Memory after a one-sided pulse
* -----------------------------------------------------------------------------
* The detector drives the pump from vctrl at 0.45 V. It is enabled in the
* reference's low time, the first feedback edge comes 10 ns after the
* reference edge at 5 ns, and the next pair is in phase at 25 ns. The
* feedback is the divider's pulse, high for 3.33 ns.
alter rup = 1e12
alter rupb = 1e12
alter rdn = 1e12
alter rdnb = 1e12
alter @vhold[pwl] = [ 0 0 1 0 ]
alter @vhup[pwl] = [ 0 0 1 0 ]
alter @vhdown[pwl] = [ 0 0 1 0 ]
alter @vpen[pwl] = [ 0 0 1.9n 0 2n $vdv ]
alter @vref[pwl] = [ 0 0 4.95n 0 5.05n $vdv 14.95n $vdv 15.05n 0 24.95n 0 25.05n $vdv ]
alter @vfb[pwl] = [ 0 0 14.95n 0 15.05n $vdv 18.28n $vdv 18.38n 0 24.95n 0 25.05n $vdv 28.28n $vdv 28.38n 0 ]
tran 20p 43.5n 0 200p
meas tran qpulse integ i(vsense) from=3n to=23n
meas tran qnext  integ i(vsense) from=23n to=43n
meas tran dummy_next find v(xcp.dummy) at=24.9n
meas tran vctrl_next find v(vctrl) at=24.9n
let memory_pulse_fc = 1e15 * qpulse
let memory_next_fc = 1e15 * qnext
let memory_pct = 100 * abs(qnext) / qpulse
let memory_dummy_mv = 1e3 * (dummy_next - vctrl_next)
echo "memory_pulse_fc = $&memory_pulse_fc"
echo "memory_next_fc = $&memory_next_fc"
echo "memory_dummy_mv = $&memory_dummy_mv"
echo "memory_pct = $&memory_pct"

* -----------------------------------------------------------------------------
* Static error
* -----------------------------------------------------------------------------
* The match acts while both switches are on. That time is read in the
* zero-error cycle of the memory run, from the later switch turning on to the
* earlier one turning off (upb low, dn high), and the trim's zero current acts
* over the whole 20 ns reference period.
let half = vd / 2
set halfv = "$&half"
meas tran up_on    when v(upb)=$halfv fall=1 td=24n
meas tran up_off   when v(upb)=$halfv rise=1 td=24n
meas tran down_on  when v(dn)=$halfv  rise=1 td=24n
meas tran down_off when v(dn)=$halfv  fall=1 td=24n
let overlap = min(up_off, down_off) - max(up_on, down_on)
let overlap_ps = 1e12 * overlap
let spe_ps = 0 - 1e12 * (zero * 20e-9 + $missv * overlap) / $icpv
echo "overlap_ps = $&overlap_ps"
echo "spe_ps = $&spe_ps"
.endc

.end
