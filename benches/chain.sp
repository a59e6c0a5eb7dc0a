lorband whole chain at mid tuning from the enable edges
.include spice/lorband.spice
.include benches/fixture.spice

* en_if follows the VCO enables by lorband_ctrl's own IF wait
.include build/waits.spice
.param t_vco=2n t_if={t_vco+t_if_wait} edge=100p
* settled=1 runs the reference: every enable high from the start, as a sweep point
.param settled=0 kick_edge=15u kick_start=4m
.param kick={settled*kick_start+(1-settled)*kick_edge} t_kick={settled*50p+(1-settled)*t_vco}
vsupply vdd 0 {vdd}
vtune vtune_src 0 0.9
vref vref_src 0 0.9
* en_bias has been high for longer than the taps' settling time, which the settle bench shows
ven_bias en_bias_in 0 {vdd}
ven_h en_h_in 0 pwl(0 {settled*vdd} {t_vco} {settled*vdd} {t_vco+edge} {vdd})
ven_l en_l_in 0 pwl(0 {settled*vdd} {t_vco} {settled*vdd} {t_vco+edge} {vdd})
ven_if en_if_in 0 pwl(0 {settled*vdd} {t_if} {settled*vdd} {t_if+edge} {vdd})

xfixture vdd vtune_src vref_src en_bias_in en_h_in en_l_in en_if_in
+ vtune vref ibias en_bias en_h en_l en_if if_p if_n fixture
xdut vdd 0 vtune vref ibias en_bias en_h en_l en_if if_p if_n lorband

* 1 mV imbalance on each tank at the enable edge, or the sweep's start kick for the reference
ikick_h xdut.tank_h_n xdut.tank_h_p pulse(0 {kick} {t_kick} 20p 20p 80p 1)
ikick_l xdut.tank_l_n xdut.tank_l_p pulse(0 {kick} {t_kick} 20p 20p 80p 1)

* the reference's start charge on the varactor gates, as in the sweep
.param charge_h=0 charge_l=0
igate_hp 0 xdut.xcore.xvcoh.gate_p exp(0 {charge_h/2n} 50p 50p 100p 2n)
igate_hn 0 xdut.xcore.xvcoh.gate_n exp(0 {charge_h/2n} 50p 50p 100p 2n)
igate_lp 0 xdut.xcore.xvcol.gate_p exp(0 {charge_l/2n} 50p 50p 100p 2n)
igate_ln 0 xdut.xcore.xvcol.gate_n exp(0 {charge_l/2n} 50p 50p 100p 2n)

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
* the window opens 7 ns before lorband_ctrl raises ready, 80 ns after en_if
tran 2p 100n 85n 2p
wrdata chain $probes
destroy all
alterparam settled = 1

* bank networks' shift with no start charge and with a trial charge, then the charge that
* cancels it; the gates hold about 82 % of each network's capacitance
set gates_weight = 0.82
foreach charge 0 0.1p
  alterparam charge_h = $charge
  alterparam charge_l = $charge
  reset
  tran 2p 8n 0 2p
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
  if $charge = 0
    set shift_h = "$&shift_h"
    set shift_l = "$&shift_l"
    echo "v(xdut.xcore.vbias_h) $&tap_h" > start
    echo "v(xdut.xcore.vbias_l) $&tap_l" >> start
  else
    let start_h = -0.1p * $shift_h / ($&shift_h - $shift_h)
    let start_l = -0.1p * $shift_l / ($&shift_l - $shift_l)
    set start_h = "$&start_h"
    set start_l = "$&start_l"
  end
  destroy all
end

alterparam charge_h = $start_h
alterparam charge_l = $start_l
reset
tran 2p 25n 10n 2p
wrdata reference $probes
.endc
.end
