lorband supply power with every block enabled
.include spice/lorband.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}
vtune vtune_src 0 0.9
vref vref_src 0 0.9
ven_bias en_bias_in 0 {vdd}
ven_h en_h_in 0 {vdd}
ven_l en_l_in 0 {vdd}
ven_if en_if_in 0 {vdd}

xfixture vdd vtune_src vref_src en_bias_in en_h_in en_l_in en_if_in
+ vtune vref ibias en_bias en_h en_l en_if if_p if_n fixture
xdut vdd 0 vtune vref ibias en_bias en_h en_l en_if if_p if_n lorband

ikick_h xdut.tank_h_n xdut.tank_h_p pulse(0 4m 50p 20p 20p 80p 1)
ikick_l xdut.tank_l_n xdut.tank_l_p pulse(0 4m 50p 20p 20p 80p 1)

.control
save i(vsupply) v(vdd)
tran 5p 30n 0 5p
meas tran supply_current avg i(vsupply) from=10n to=30n
meas tran supply_voltage avg v(vdd) from=10n to=30n
let total_mw = -supply_current * supply_voltage * 1000
echo "total_mw = $&total_mw"
.endc
.end
