lorband VCO_H disturbance while en_l rises
.include spice/lorband.spice
.include benches/fixture.spice

.param t_vco=15n edge=100p
vsupply vdd 0 {vdd}
vtune vtune_src 0 0.9
vref vref_src 0 0.9
ven_bias en_bias_in 0 {vdd}
ven_h en_h_in 0 {vdd}
ven_l en_l_in 0 pwl(0 0 {t_vco} 0 {t_vco+edge} {vdd})
ven_if en_if_in 0 {vdd}

xfixture vdd vtune_src vref_src en_bias_in en_h_in en_l_in en_if_in
+ vtune vref ibias en_bias en_h en_l en_if if_p if_n fixture
xdut vdd 0 vtune vref ibias en_bias en_h en_l en_if if_p if_n lorband

ikick_h xdut.tank_h_n xdut.tank_h_p pulse(0 4m 50p 20p 20p 80p 1)
ikick_l xdut.tank_l_n xdut.tank_l_p pulse(0 15u {t_vco} 20p 20p 80p 1)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.tank_h_p) v(xdut.tank_h_n) v(en_l)
tran 2p 45n 5n 2p
wrdata disturb v(xdut.tank_h_p) v(xdut.tank_h_n) v(en_l)
.endc
.end
