* =============================================================================
* loop.spice      Behavioural divider and detector, digital cores and bridges
* =============================================================================
* Every XSPICE delay is set here, because the gates default to 1 ns. The
* cores have digital ports only: a bridge sees an analog crossing at the
* next time point alone, so inside the model the timing paths stay digital.

* -----------------------------------------------------------------------------
* Divider core: 5-bit counter, N from n0 to n4
* -----------------------------------------------------------------------------
* The count runs 0 to N - 1, and out rises as it wraps to 0, delay after
* that input edge. out falls four input edges later. The pulse flop holds
* itself through the count, so it switches at once and the whole delay sits
* in the output buffer: a flop that took the delay itself would miss its own
* hold when the delay reaches one input period, as the slow corner's divider
* delay does at 1200 MHz and above.
.subckt olomark_divider_core in n0 n1 n2 n3 n4 out delay=500p

* count + 1
ai0 c0 i0 divider_inv
ak1 [c0 c1] k1 divider_and
ak2 [k1 c2] k2 divider_and
ak3 [k2 c3] k3 divider_and
ax1 [c1 c0] i1 divider_xor
ax2 [c2 k1] i2 divider_xor
ax3 [c3 k2] i3 divider_xor
ax4 [c4 k3] i4 divider_xor

* wrap when count + 1 equals N
ae0 [i0 n0] e0 divider_xnor
ae1 [i1 n1] e1 divider_xnor
ae2 [i2 n2] e2 divider_xnor
ae3 [i3 n3] e3 divider_xnor
ae4 [i4 n4] e4 divider_xnor
awrap [e0 e1 e2 e3 e4] wrap divider_and
aw0 [i0 ~wrap] d0 divider_and
aw1 [i1 ~wrap] d1 divider_and
aw2 [i2 ~wrap] d2 divider_and
aw3 [i3 ~wrap] d3 divider_and
aw4 [i4 ~wrap] d4 divider_and

* out from the wrap to the fourth count
af4 [d4 d3 ~d2 d1 d0] four divider_nor
ahold [pulse ~four] keep divider_and
aset [wrap keep] next divider_or

aq0 d0 in NULL NULL c0 nc0 divider_count
aq1 d1 in NULL NULL c1 nc1 divider_count
aq2 d2 in NULL NULL c2 nc2 divider_count
aq3 d3 in NULL NULL c3 nc3 divider_count
aq4 d4 in NULL NULL c4 nc4 divider_count
aout next in NULL NULL pulse npulse divider_out
abuf pulse out divider_buffer

.model divider_inv    d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model divider_and    d_and(rise_delay=1e-12 fall_delay=1e-12)
.model divider_or     d_or(rise_delay=1e-12 fall_delay=1e-12)
.model divider_nor    d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model divider_xor    d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model divider_xnor   d_xnor(rise_delay=1e-12 fall_delay=1e-12)
.model divider_buffer d_buffer(rise_delay={delay - 1e-12} fall_delay={delay - 1e-12})
.model divider_count  d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model divider_out    d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0)
.ends olomark_divider_core

* -----------------------------------------------------------------------------
* Detector core: two flops with a delayed reset, held clear while en is low
* -----------------------------------------------------------------------------
* Each output has its own rise and fall delay after its flop, so that the
* fitted switch delays and on-times are met at zero phase error. fine and
* coarse are taken on the falling reference edge.
.subckt olomark_pfd_core ref fb en up dn fine coarse
+ reset=200p up_rise=200p up_fall=200p dn_rise=200p dn_fall=200p
+ fine_late=80p fine_early=80p coarse_late=400p coarse_early=400p warn=20p

aone one pfd_high
aup one ref NULL clear up_q up_nq pfd_flop
adn one fb  NULL clear dn_q dn_nq pfd_flop
aboth [up_q dn_q] both pfd_reset
aclear [both ~en] clear pfd_or
aup_out up_q up pfd_up
adn_out dn_q dn pfd_dn

* A bridge from up or dn to the pump moves only at the first time point
* after the event, and the step after an event is a tenth of the one before.
* An event warn ahead of each edge keeps that first step short.
aup_warn up_q up_w pfd_up_warn
adn_warn dn_q dn_w pfd_dn_warn
awarn [up_w dn_w] [warn_up warn_dn] pfd_warn
rwarn_up warn_up 0 1meg
rwarn_dn warn_dn 0 1meg

* Lock windows: each input samples the other a window after its own edge.
aref_fine ref ref_fine pfd_fine_late
afb_fine  fb  fb_fine  pfd_fine_early
alate_fine  fb  ref_fine NULL NULL fine_a fine_na pfd_flop
aearly_fine ref fb_fine  NULL NULL fine_b fine_nb pfd_flop
afine_both [fine_a fine_b] fine_both pfd_and
areg_fine fine_both ~ref NULL NULL fine fine_n pfd_flop
aref_coarse ref ref_coarse pfd_coarse_late
afb_coarse  fb  fb_coarse  pfd_coarse_early
alate_coarse  fb  ref_coarse NULL NULL coarse_a coarse_na pfd_flop
aearly_coarse ref fb_coarse  NULL NULL coarse_b coarse_nb pfd_flop
acoarse_both [coarse_a coarse_b] coarse_both pfd_and
areg_coarse coarse_both ~ref NULL NULL coarse coarse_n pfd_flop

.model pfd_high         d_pullup
.model pfd_flop         d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model pfd_reset        d_and(rise_delay={reset} fall_delay=1e-12)
.model pfd_or           d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and          d_and(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_up           d_buffer(rise_delay={up_rise} fall_delay={up_fall})
.model pfd_dn           d_buffer(rise_delay={dn_rise} fall_delay={dn_fall})
.model pfd_up_warn      d_buffer(rise_delay={up_rise - warn} fall_delay={up_fall - warn})
.model pfd_dn_warn      d_buffer(rise_delay={dn_rise - warn} fall_delay={dn_fall - warn})
.model pfd_warn         dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)
.model pfd_fine_late    d_buffer(rise_delay={fine_late} fall_delay={fine_late})
.model pfd_fine_early   d_buffer(rise_delay={fine_early} fall_delay={fine_early})
.model pfd_coarse_late  d_buffer(rise_delay={coarse_late} fall_delay={coarse_late})
.model pfd_coarse_early d_buffer(rise_delay={coarse_early} fall_delay={coarse_early})
.ends olomark_pfd_core

* -----------------------------------------------------------------------------
* Cores with the ports of the cells they stand for
* -----------------------------------------------------------------------------
.subckt olomark_divider in n0 n1 n2 n3 n4 out dvdd dvss vdd=1.8 delay=500p edge=50p
abridge [in n0 n1 n2 n3 n4] [in_d n0_d n1_d n2_d n3_d n4_d] divider_in
xcore in_d n0_d n1_d n2_d n3_d n4_d out_d olomark_divider_core delay={delay - edge / 2 - 1e-12}
adrive [out_d] [out] divider_drive
.model divider_in    adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model divider_drive dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
.ends olomark_divider

.subckt olomark_pfd ref fb en up upb dn dnb fine_ok coarse_ok dvdd dvss
+ vdd=1.8 reset=200p up_rise=200p up_fall=200p dn_rise=200p dn_fall=200p
+ fine_late=80p fine_early=80p coarse_late=400p coarse_early=400p edge=30p
abridge [ref fb en] [ref_d fb_d en_d] pfd_in
xcore ref_d fb_d en_d up_d dn_d fine_d coarse_d olomark_pfd_core
+ reset={reset} up_rise={up_rise} up_fall={up_fall} dn_rise={dn_rise} dn_fall={dn_fall}
+ fine_late={fine_late} fine_early={fine_early} coarse_late={coarse_late}
+ coarse_early={coarse_early}
adrive [up_d ~up_d dn_d ~dn_d fine_d coarse_d] [up upb dn dnb fine_ok coarse_ok] pfd_drive
.model pfd_in    adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_drive dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
.ends olomark_pfd
