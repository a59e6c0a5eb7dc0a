lorband bank-line buffers, step response with the banks in place
.include spice/lorband.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}
vtune vtune_src 0 0.9
vref vref_src 0 0.9
ven_bias en_bias_in 0 {vdd}
ven_h en_h_in 0 0
ven_l en_l_in 0 0
ven_if en_if_in 0 0

xfixture vdd vtune_src vref_src en_bias_in en_h_in en_l_in en_if_in
+ vtune vref ibias en_bias en_h en_l en_if if_p if_n fixture
xdut vdd 0 vtune vref ibias en_bias en_h en_l en_if if_p if_n lorband

* a 2 mV step on each buffer's input: 28 fC into the 14 pF filter capacitor in 1 ns,
* which then leaks back through 500 kohm over microseconds
istep_h 0 xdut.xcore.xbias.filt_h pulse(0 28u 20n 100p 100p 1n 1)
istep_l 0 xdut.xcore.xbias.filt_l pulse(0 28u 20n 100p 100p 1n 1)

.control
save v(xdut.xcore.vbias_h) v(xdut.xcore.vbias_l) v(xdut.xcore.xbias.filt_h) v(xdut.xcore.xbias.filt_l)
tran 0.2n 400n 0 0.2n
let worst = -100
foreach bank h l
  let input = v(xdut.xcore.xbias.filt_$bank)
  let output = v(xdut.xcore.vbias_$bank)
  meas tran in_before find input at=19n
  meas tran out_before find output at=19n
  meas tran in_after find input at=22n
  meas tran out_end find output at=400n
  meas tran in_end find input at=400n
  meas tran out_peak max output from=21n to=400n
  * the step that the output should reach is the input's; tracking takes the input's own leak out
  let step = (in_after - in_before) * 1e3
  let overshoot = 100 * (1e3 * (out_peak - out_before) - step) / step
  let tracking = 1e3 * ((out_end - out_before) - (in_end - in_before))
  echo "buffer_overshoot_{$bank}_pct = $&overshoot"
  echo "buffer_step_{$bank}_mv = $&step"
  echo "buffer_tracking_{$bank}_mv = $&tracking"
  let worst = max(worst, overshoot)
end
echo "buffer_overshoot_pct = $&worst"
.endc
.end
