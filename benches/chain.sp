lorband whole chain at mid tuning from the enable edges
.include spice/lorband.spice
.include benches/fixture.spice

.param t_bias=2n t_vco=32n t_if=42n edge=100p
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vdivider vdd_div 0 {vdd}
vtune vtune_src 0 0.9
vref vref_src 0 0.9
ven_bias en_bias_in 0 pwl(0 0 {t_bias} 0 {t_bias+edge} {vdd})
ven_h en_h_in 0 pwl(0 0 {t_vco} 0 {t_vco+edge} {vdd})
ven_l en_l_in 0 pwl(0 0 {t_vco} 0 {t_vco+edge} {vdd})
ven_if en_if_in 0 pwl(0 0 {t_if} 0 {t_if+edge} {vdd})

xfixture vdd vdd_logic vdd_div vtune_src vref_src en_bias_in en_h_in en_l_in en_if_in
+ vtune vref ibias en_bias en_h en_l en_if if_p if_n fixture
xdut vdd 0 vtune vref ibias en_bias en_h en_l en_if if_p if_n lorband

* 1 mV imbalance on each tank at the enable edge
ikick_h xdut.tank_h_n xdut.tank_h_p pulse(0 15u {t_vco} 20p 20p 80p 1)
ikick_l xdut.tank_l_n xdut.tank_l_p pulse(0 15u {t_vco} 20p 20p 80p 1)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.tank_h_p) v(xdut.tank_h_n) v(xdut.tank_l_p) v(xdut.tank_l_n) v(if_p) v(if_n)
tran 2p 80n 60n 2p
wrdata chain v(xdut.tank_h_p) v(xdut.tank_h_n) v(xdut.tank_l_p) v(xdut.tank_l_n) v(if_p) v(if_n)
.endc
.end
