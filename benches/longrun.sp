lorband whole circuit for 4 us from its operating point with no start charge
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

* the sweep's kick, and no charge on the varactor gates
ikick_h xdut.tank_h_n xdut.tank_h_p pulse(0 4m 50p 20p 20p 80p 1)
ikick_l xdut.tank_l_n xdut.tank_l_p pulse(0 4m 50p 20p 20p 80p 1)

* the last 0.5 us is kept, which shows the taps' remaining drift and holds the IF window
.control
set wr_singlescale
set wr_vecnames
set probes = ( v(xdut.tank_h_p) v(xdut.tank_h_n) v(xdut.tank_l_p) v(xdut.tank_l_n) v(xdut.xcore.vbias_h) v(xdut.xcore.vbias_l) )
save $probes
op
let tap_h = v(xdut.xcore.vbias_h)
let tap_l = v(xdut.xcore.vbias_l)
echo "v(xdut.xcore.vbias_h) $&tap_h" > start
echo "v(xdut.xcore.vbias_l) $&tap_l" >> start
destroy all
tran 4p 4u 3.5u 4p
wrdata longrun $probes
.endc
.end
