lorband from reset under lorband_ctrl in d_cosim
.include spice/lorband.spice
.include benches/fixture.spice
.include build/waits.spice

* rst_n rises between the clocks at 20 and 30 ns, the synchroniser takes the next two clocks and
* en_bias follows at 50 ns, so ready is due at 25.7 us; the run ends 20 ns later
.param t_release=25n edge=100p kick_charge=1.5f
.param t_stop={5*t_clock+t_bias_wait+t_if_wait+t_ready_wait+20n}
.csparam t_stop={t_stop}
vsupply vdd 0 {vdd}
vtune vtune_src 0 0.9
vref vref_src 0 0.9

* clock and reset, with enable high and mode normal (11)
vclock clock_src 0 pulse(0 {vdd} 0 {edge} {edge} {t_clock/2-edge} {t_clock})
vreset reset_src 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd})
ainputs [clock_src reset_src vdd vdd vdd] [clk rst_n enable mode_1 mode_0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* the controller's delay stands for its flops' clock to output
actrl [clk rst_n enable mode_1 mode_0] [en_bias_d en_h_d en_l_d en_if_d ready_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lorband_ctrl_cosim.vvp"] delay=300p
aoutputs [en_bias_d en_h_d en_l_d en_if_d ready_d] [en_bias_in en_h_in en_l_in en_if_in ready] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}

xfixture vdd vtune_src vref_src en_bias_in en_h_in en_l_in en_if_in
+ vtune vref ibias en_bias en_h en_l en_if if_p if_n fixture
xdut vdd 0 vtune vref ibias en_bias en_h en_l en_if if_p if_n lorband

* 1 mV imbalance on each tank at its enable edge, wherever the controller puts that edge
bkick_h xdut.tank_h_n xdut.tank_h_p i={kick_charge/vdd}*ddt(v(en_h_in))
bkick_l xdut.tank_l_n xdut.tank_l_p i={kick_charge/vdd}*ddt(v(en_l_in))

* ngspice lowers trtol to 1 for XSPICE devices, which lets the running tanks take 5 ps steps
* and reads f_H about 2 MHz low against the 2 ps steps of the other benches, so trtol is 0.1
* here, which keeps the steps near 2 ps once the VCOs run and still lets the bias wait go in
* steps of up to 1 ns
.option trtol=0.1

.control
set wr_singlescale
set wr_vecnames
set probes = ( v(vdd) v(reset_src) v(en_bias_in) v(en_h_in) v(en_l_in) v(en_if_in) v(ready)
+ v(xdut.xcore.vbias_h) v(xdut.xcore.vbias_l) v(xdut.tank_h_p) v(xdut.tank_h_n) v(xdut.tank_l_p) v(xdut.tank_l_n) )
save $probes
tran 1n $&t_stop 0 1n
wrdata sequence $probes
let half = v(vdd)[0] / 2
meas tran ready_time when v(ready) = $&half rise = 1
let steps = length(time)
print steps
.endc
.end
