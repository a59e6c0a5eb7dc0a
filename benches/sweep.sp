lorband sweep over the nine tuning points
.include spice/lorband.spice
.include benches/fixture.spice

.param vt=0.90
vsupply vdd 0 {vdd}
vtune vtune_src 0 {vt}
vref vref_src 0 0.9
ven_bias en_bias_in 0 {vdd}
ven_h en_h_in 0 {vdd}
ven_l en_l_in 0 {vdd}
ven_if en_if_in 0 {vdd}

xfixture vdd vtune_src vref_src en_bias_in en_h_in en_l_in en_if_in
+ vtune vref ibias en_bias en_h en_l en_if if_p if_n fixture
xdut vdd 0 vtune vref ibias en_bias en_h en_l en_if if_p if_n lorband

* each point starts from its operating point with a 100 ps kick across each tank,
* which leaves the swing near its steady value so the window sees a settled tank
ikick_h xdut.tank_h_n xdut.tank_h_p pulse(0 4m 50p 20p 20p 80p 1)
ikick_l xdut.tank_l_n xdut.tank_l_p pulse(0 4m 50p 20p 20p 80p 1)

.control
set wr_singlescale
set wr_vecnames
set probes = ( v(xdut.tank_h_p) v(xdut.tank_h_n) v(xdut.tank_l_p) v(xdut.tank_l_n) v(if_p) v(if_n)
+ v(xdut.xvcoh.xcore.gate_p) v(xdut.xvcoh.xcore.gate_n) v(xdut.vbias_h) v(xdut.xvcol.xcore.gate_p)
+ v(xdut.xvcol.xcore.gate_n) v(xdut.vbias_l) v(xdut.xvcoh.xcore.src) v(xdut.xvcoh.xcore.sd)
+ v(xdut.xvcol.xcore.src) v(xdut.xvcol.xcore.sd) v(xdut.xmixer.drain_p) v(xdut.xmixer.drain_n)
+ v(xdut.xmixer.source_p) v(xdut.xmixer.source_n) v(xdut.xmixer.gate_p) v(xdut.xmixer.gate_n)
+ v(xdut.xmixer.tail) )
save $probes
foreach vt 0.30 0.45 0.60 0.75 0.90 1.05 1.20 1.35 1.50
  alterparam vt = $vt
  reset
  tran 2p 25n 10n 2p
  wrdata point_$vt $probes
  destroy all
end
.endc
.end
