* =============================================================================
* standins.spice      Behavioural stand-ins for loop bring-up
* =============================================================================
* Used only by the loop bring-up runs, never in a signed-off deck. Each keeps
* the port order of the cell it replaces.

* -----------------------------------------------------------------------------
* Oscillator: linear tuning about vc0, digital oscillator
* -----------------------------------------------------------------------------
.subckt vco_model vctrl band0 band1 band2 band3 band4 band5 en ibias out avdd avss
+ f0=1.2e9 kv=240e6 vc0=0.9
* Quadrature integrators with amplitude control. The event-driven oscillator
* was dropped because its events collided with the reference edges.
rload ibias avss 60k
cx x 0 1p
cy y 0 1p
bx 0 x i={1p*(-6.2832*(f0+kv*(v(vctrl)-vc0))*v(y) + 2e8*(1-v(x)*v(x)-v(y)*v(y))*v(x))}
by 0 y i={1p*(6.2832*(f0+kv*(v(vctrl)-vc0))*v(x) + 2e8*(1-v(x)*v(x)-v(y)*v(y))*v(y))}
ikick 0 x pulse(0 1m 0 10p 10p 100p)
bout out avss v={0.9*(1+tanh(8*v(x)))}
.ends vco_model

* -----------------------------------------------------------------------------
* Divider: fixed ratio
* -----------------------------------------------------------------------------
.subckt divider_model in n0 n1 n2 n3 n4 out dvdd dvss ratio=24
ain [in] [in_d] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
adiv in_d out_d counter
.model counter d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0
+ rise_delay=1e-12 fall_delay=1e-12)
aout [out_d] [out] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends divider_model

* -----------------------------------------------------------------------------
* Detector: two flip-flops with a delayed reset
* -----------------------------------------------------------------------------
.subckt pfd_model ref fb up upb dn dnb fine_ok coarse_ok dvdd dvss
ain [ref fb] [ref_d fb_d] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
ahigh high_d pullup
.model pullup d_pullup
alow low_d pulldown
.model pulldown d_pulldown
aup high_d ref_d low_d reset_d up_d upb_d flop
adn high_d fb_d low_d reset_d dn_d dnb_d flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
aboth [up_d dn_d] reset_d both
.model both d_and(rise_delay=250p fall_delay=20p)
aout [up_d upb_d dn_d dnb_d low_d low_d] [up upb dn dnb fine_ok coarse_ok] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends pfd_model

* -----------------------------------------------------------------------------
* Pump: matched currents, no offset
* -----------------------------------------------------------------------------
.subckt cp_model up upb dn dnb en icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3
+ trim4 trim5 trim6 vctrl ibias avdd avss icp=70u
rload ibias avss 60k
bpump avss vctrl i={icp*(0.5+0.5*tanh(30*(v(up)-0.9)) - 0.5-0.5*tanh(30*(v(dn)-0.9)))}
.ends cp_model

* -----------------------------------------------------------------------------
* Monitor: its input load alone
* -----------------------------------------------------------------------------
.subckt tmon_model ref fb zero swap preset bit strobe vint ibias_mon ibias_cmp vmid
+ avdd avss dvdd dvss
cref ref dvss 4f
cfb fb dvss 4f
rmon ibias_mon avss 30k
rcmp ibias_cmp avss 60k
rbit bit dvss 1meg
rstrobe strobe dvss 1meg
rvint vint vmid 1meg
.ends tmon_model

* -----------------------------------------------------------------------------
* Bias: resistive loads and an ideal mid-rail
* -----------------------------------------------------------------------------
.subckt bias_model en ibias_cp ibias_vco ibias_mon ibias_cmp vmid avdd avss
icp avdd ibias_cp 10u
ivco avdd ibias_vco 10u
imon avdd ibias_mon 20u
icmp avdd ibias_cmp 10u
emid vmid avss avdd avss 0.5
.ends bias_model

* -----------------------------------------------------------------------------
* Filter: plain elements
* -----------------------------------------------------------------------------
.subckt lpf_model vctrl vmid hold avdd avss
rzero vctrl zero 14k
cone zero avss 24p
ctwo vctrl avss 1p
.ends lpf_model

* -----------------------------------------------------------------------------
* Output buffer: ideal follower into the load
* -----------------------------------------------------------------------------
.subckt buffer_model in out avdd avss
cin in avss 5f
efollow out avss in avss 1
.ends buffer_model
