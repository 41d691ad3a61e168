* snib behavioural loop, phase step at the typical design values
* ----------------------------------------------------------------------------
*  loop.sp    behavioural loop at the typical design values
* ----------------------------------------------------------------------------

.param vdd=1.8 kvco=100e6 f0=3.2e9 v0=0.85 icp=400u divide=32 step=0.5n

vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {5n+step} 50p 50p 4.95n 10n)

* oscillator and divider as one phase integrator, in cycles of fb
bvco 0 theta i = ({f0} + {kvco}*(v(vctrl)-{v0}))/{divide}
ctheta theta 0 1
bfb fb 0 v = {vdd}/2*(1+tanh(20*sin(6.283185307*v(theta))))

* phase-frequency detector
abridge [ref fb] [ref_d fb_d] bridge
.model bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
ahigh high_d high
.model high d_pullup(load=0)
alow low_d low
.model low d_pulldown(load=0)
aup high_d ref_d low_d reset up up_n dff
adn high_d fb_d low_d reset dn dn_n dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)

* reset through 200 ps, as the transistor pfd's delay line
areset [up dn] reset and2
.model and2 d_and(rise_delay=200p fall_delay=10p)
aout [up dn] [up_a dn_a] levels
.model levels dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* pump and filter
bcp 0 pump i = {icp}*(v(up_a)-v(dn_a))/{vdd}
c2 pump 0 0.6p
r1 pump c1_top 11k
c1 c1_top 0 60p
r3 pump vctrl 2k
c3 vctrl 0 0.8p

.ic v(theta)=0.5 v(pump)={v0} v(c1_top)={v0} v(vctrl)={v0}
.tran 10p 1.6u uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl)
.endc
.end
