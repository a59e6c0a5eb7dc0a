lorband tank loss from the varactor gate bias network
.include spice/lorband.spice
.include benches/fixture.spice

.param vt=0.30
vsupply vdd 0 {vdd}
vtune vtune_src 0 {vt}
vref vref_src 0 0.9
ven_bias en_bias_in 0 {vdd}
ven_h en_h_in 0 0
ven_l en_l_in 0 0
ven_if en_if_in 0 {vdd}

xfixture vdd vtune_src vref_src en_bias_in en_h_in en_l_in en_if_in
+ vtune vref ibias en_bias en_h en_l en_if if_p if_n fixture
xdut vdd 0 vtune vref ibias en_bias en_h en_l en_if if_p if_n lorband

* differential test current across each tank, pairs disabled
iinj_h xdut.tank_h_n xdut.tank_h_p dc 0 ac 1
iinj_l xdut.tank_l_n xdut.tank_l_p dc 0 ac 1

* the gate has no dc path but its bias resistor, so a small dc current reads that resistor
iprobe_h 0 xdut.xcore.xvcoh.gate_p dc 100n
iprobe_l 0 xdut.xcore.xvcol.gate_p dc 100n

.control
set worst = 0
foreach vt 0.30 0.90 1.50
  alterparam vt = $vt
  reset
  op
  let r_h = (v(xdut.xcore.xvcoh.gate_p) - v(xdut.xcore.vbias_h)) / 100n
  let r_l = (v(xdut.xcore.xvcol.gate_p) - v(xdut.xcore.vbias_l)) / 100n
  set r_h = "$&r_h"
  set r_l = "$&r_l"
  echo "gate bias resistors at vtune $vt: $r_h and $r_l ohm"
  alter iprobe_h dc = 0
  alter iprobe_l dc = 0

  foreach vco 1 2
    if $vco = 1
      alter iinj_l acmag = 0
      alter iinj_h acmag = 1
      ac lin 4001 1.5g 4.5g
      let tank = v(xdut.tank_h_p) - v(xdut.tank_h_n)
      let gates = mag(v(xdut.xcore.xvcoh.gate_p) - v(xdut.xcore.vbias_h))^2 + mag(v(xdut.xcore.xvcoh.gate_n) - v(xdut.xcore.vbias_h))^2
      let bias_power = gates / $r_h
    else
      alter iinj_h acmag = 0
      alter iinj_l acmag = 1
      ac lin 4001 1.0g 3.5g
      let tank = v(xdut.tank_l_p) - v(xdut.tank_l_n)
      let gates = mag(v(xdut.xcore.xvcol.gate_p) - v(xdut.xcore.vbias_l))^2 + mag(v(xdut.xcore.xvcol.gate_n) - v(xdut.xcore.vbias_l))^2
      let bias_power = gates / $r_l
    end
    * with 1 A injected, the power into the tank is Re(Z); both sides carry peak amplitudes
    let share = 100 * bias_power / real(tank)
    let tank_phase = cph(tank)
    let tank_real = real(tank)
    meas ac fres when tank_phase = 0 cross = 1
    meas ac rp find tank_real at = fres
    meas ac loss find share at = fres
    echo "tank $vco (1 VCO_H, 2 VCO_L) at vtune $vt: resonance $&fres Hz, Rp $&rp ohm, bias network $&loss %"
    if loss > $worst
      set worst = "$&loss"
    end
  end
  alter iprobe_h dc = 100n
  alter iprobe_l dc = 100n
end
echo "tank_loss_pct = $worst"
.endc
.end
