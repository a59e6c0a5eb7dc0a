lorband_core drawn and extracted, IF from enable at vtune 0.90 V, seen at its pins
.include spice/coil.spice
.include benches/fixture.spice

* en_if follows the VCO enables by lorband_ctrl's own IF wait
.include build/waits.spice
.param t_vco=2n t_if={t_vco+t_if_wait} edge=100p
vsupply vdd 0 {vdd}
vtune vtune_src 0 0.9
vref vref_src 0 0.9
ven_bias en_bias_in 0 {vdd}
ven_h en_h_in 0 pwl(0 0 {t_vco} 0 {t_vco+edge} {vdd})
ven_l en_l_in 0 pwl(0 0 {t_vco} 0 {t_vco+edge} {vdd})
ven_if en_if_in 0 pwl(0 0 {t_if} 0 {t_if+edge} {vdd})

xfixture vdd vtune_src vref_src en_bias_in en_h_in en_l_in en_if_in
+ vtune vref ibias en_bias en_h en_l en_if if_p if_n fixture
xdut vdd 0 vtune vref ibias en_bias en_h en_l en_if if_p if_n tank_h_p tank_h_n tank_l_p tank_l_n lorband_core
xcoilh tank_h_p tank_h_n vdd 0 coil l=4.8n f0=2.76g q=10
xcoill tank_l_p tank_l_n vdd 0 coil l=6.6n f0=2.03g q=10

* 1 mV imbalance on each tank at the enable edge
ikick_h tank_h_n tank_h_p pulse(0 15u {t_vco} 20p 20p 80p 1)
ikick_l tank_l_n tank_l_p pulse(0 15u {t_vco} 20p 20p 80p 1)

.control
set wr_singlescale
set wr_vecnames
save v(tank_h_p) v(tank_h_n) v(tank_l_p) v(tank_l_n) v(if_p) v(if_n)
tran 2p 60n 45n 2p
wrdata core v(tank_h_p) v(tank_h_n) v(tank_l_p) v(tank_l_n) v(if_p) v(if_n)
.endc
.end
