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

* start charge on the varactor gates: the oscillation shifts both gates of a bank together,
* and the shift drains through the gate resistors and the tap over a microsecond, so each
* point puts the opposite charge on the gates as the shift forms, over about 2 ns
.param charge_h=0 charge_l=0
igate_hp 0 xdut.xcore.xvcoh.gate_p exp(0 {charge_h/2n} 50p 50p 100p 2n)
igate_hn 0 xdut.xcore.xvcoh.gate_n exp(0 {charge_h/2n} 50p 50p 100p 2n)
igate_lp 0 xdut.xcore.xvcol.gate_p exp(0 {charge_l/2n} 50p 50p 100p 2n)
igate_ln 0 xdut.xcore.xvcol.gate_n exp(0 {charge_l/2n} 50p 50p 100p 2n)

* steps of at most 4 ps: the trapezoidal rule reads a tank's frequency low by (w h)^2 / 12,
* 0.05 % (1.5 MHz) at 3.1 GHz, which moves the IF by under 1 MHz and halves the run's time
.control
set wr_singlescale
set wr_vecnames
set probes = ( v(xdut.tank_h_p) v(xdut.tank_h_n) v(xdut.tank_l_p) v(xdut.tank_l_n) v(if_p) v(if_n)
+ v(xdut.xcore.xvcoh.gate_p) v(xdut.xcore.xvcoh.gate_n) v(xdut.xcore.vbias_h) v(xdut.xcore.xvcol.gate_p)
+ v(xdut.xcore.xvcol.gate_n) v(xdut.xcore.vbias_l) v(xdut.xcore.xvcoh.src) v(xdut.xcore.xvcoh.sd)
+ v(xdut.xcore.xvcol.src) v(xdut.xcore.xvcol.sd) v(xdut.xcore.xmixer.drain_p) v(xdut.xcore.xmixer.drain_n)
+ v(xdut.xcore.xmixer.source_p) v(xdut.xcore.xmixer.source_n) v(xdut.xcore.xmixer.gate_p) v(xdut.xcore.xmixer.gate_n)
+ v(xdut.xcore.xmixer.tail) )
save $probes
* the gates hold about 82 % of a bank network's capacitance and the tap's decoupling the rest,
* so this mean of both is where they meet once the charge has spread between them
set gates_weight = 0.82

* the ends come first, because their trial charges give the volts per coulomb between them
foreach vt 0.30 1.50 0.45 0.60 0.75 0.90 1.05 1.20 1.35
  alterparam vt = $vt

  * shift of each bank network's mean over whole cycles after the shift has formed (about 8 ns),
  * with no start charge and, at the ends, with a trial charge
  foreach trial 0 1
    if $trial = 0
      set charge = 0
    else
      set charge = 0.1p
    end
    if $trial = 0 | $vt = 0.30 | $vt = 1.50
      alterparam charge_h = $charge
      alterparam charge_l = $charge
      reset
      tran 2p 8n 0 4p
      let tap_h = v(xdut.xcore.vbias_h)[0]
      let tap_l = v(xdut.xcore.vbias_l)[0]
      let common_h = $gates_weight * (v(xdut.xcore.xvcoh.gate_p) + v(xdut.xcore.xvcoh.gate_n)) / 2 + (1 - $gates_weight) * v(xdut.xcore.vbias_h) - tap_h
      let common_l = $gates_weight * (v(xdut.xcore.xvcol.gate_p) + v(xdut.xcore.xvcol.gate_n)) / 2 + (1 - $gates_weight) * v(xdut.xcore.vbias_l) - tap_l
      let tank_h = v(xdut.tank_h_p) - v(xdut.tank_h_n)
      let tank_l = v(xdut.tank_l_p) - v(xdut.tank_l_n)
      meas tran first_h when tank_h = 0 rise = 1 from = 6n
      meas tran last_h when tank_h = 0 rise = last to = 8n
      meas tran first_l when tank_l = 0 rise = 1 from = 6n
      meas tran last_l when tank_l = 0 rise = last to = 8n
      meas tran shift_h avg common_h from = $&first_h to = $&last_h
      meas tran shift_l avg common_l from = $&first_l to = $&last_l
      if $trial = 0
        set shift_h = "$&shift_h"
        set shift_l = "$&shift_l"
        echo "v(xdut.xcore.vbias_h) $&tap_h" > start_$vt
        echo "v(xdut.xcore.vbias_l) $&tap_l" >> start_$vt
      else
        let slope_h = ($&shift_h - $shift_h) / 0.1p
        let slope_l = ($&shift_l - $shift_l) / 0.1p
        if $vt = 0.30
          set low_h = "$&slope_h"
          set low_l = "$&slope_l"
        else
          set high_h = "$&slope_h"
          set high_l = "$&slope_l"
        end
      end
      destroy all
    end
  end

  if $vt = 0.30
    let slope_h = $low_h
    let slope_l = $low_l
  else
    let slope_h = $low_h + ($high_h - $low_h) * ($vt - 0.30) / 1.2
    let slope_l = $low_l + ($high_l - $low_l) * ($vt - 0.30) / 1.2
  end
  let start_h = -$shift_h / slope_h
  let start_l = -$shift_l / slope_l
  set start_h = "$&start_h"
  set start_l = "$&start_l"

  alterparam charge_h = $start_h
  alterparam charge_l = $start_l
  reset
  tran 2p 28n 13n 4p
  wrdata point_$vt $probes
  echo "start charge at $vt V: $start_h and $start_l C for shifts of $shift_h and $shift_l V"
  destroy all
end
.endc
.end
