lorband VCO start-up from enable at both tuning ends
.include spice/lorband.spice
.include benches/fixture.spice

.param vt=0.30 t_vco=2n edge=100p
vsupply vdd 0 {vdd}
vtune vtune_src 0 {vt}
vref vref_src 0 0.9
ven_bias en_bias_in 0 {vdd}
ven_h en_h_in 0 pwl(0 0 {t_vco} 0 {t_vco+edge} {vdd})
ven_l en_l_in 0 pwl(0 0 {t_vco} 0 {t_vco+edge} {vdd})
ven_if en_if_in 0 {vdd}

xfixture vdd vtune_src vref_src en_bias_in en_h_in en_l_in en_if_in
+ vtune vref ibias en_bias en_h en_l en_if if_p if_n fixture
xdut vdd 0 vtune vref ibias en_bias en_h en_l en_if if_p if_n lorband

* 1 mV imbalance on each tank at the enable edge
ikick_h xdut.tank_h_n xdut.tank_h_p pulse(0 15u {t_vco} 20p 20p 80p 1)
ikick_l xdut.tank_l_n xdut.tank_l_p pulse(0 15u {t_vco} 20p 20p 80p 1)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.tank_h_p) v(xdut.tank_h_n) v(xdut.tank_l_p) v(xdut.tank_l_n) v(en_h) v(en_l)
+ l.xdut.xcoilh.lp#branch l.xdut.xcoilh.ln#branch
+ l.xdut.xcoill.lp#branch l.xdut.xcoill.ln#branch
foreach vt 0.30 1.50
  alterparam vt = $vt
  reset
  tran 2p 45n 0 2p
  let tail_h = l.xdut.xcoilh.lp#branch + l.xdut.xcoilh.ln#branch
  let tail_l = l.xdut.xcoill.lp#branch + l.xdut.xcoill.ln#branch
  wrdata startup_$vt v(xdut.tank_h_p) v(xdut.tank_h_n) v(xdut.tank_l_p) v(xdut.tank_l_n) v(en_h) v(en_l) tail_h tail_l
  destroy all
end
.endc
.end
