splitter loop stability into the vco_l bank at both tuning ends
.include spice/coil.spice
.include spice/vco_l.spice

.param vtune_dc=0.30 vstep_size=5m

vsupply vdd 0 {vdd}

* enables
* vco_l is held off, so its bank sits at the dc bias and the step carries no tank ripple.
ven_bias en_bias_in 0 {vdd}
ven_l en_l_in 0 0
xbuf_bias en_bias_in 0 0 vdd vdd en_bias sky130_fd_sc_hd__buf_2
xbuf_l en_l_in 0 0 vdd vdd en_l sky130_fd_sc_hd__buf_2

* reference current with 1 Mohm beside it
iref vdd ibias 20u
rref_shunt vdd ibias 1meg

* tuning voltage and reference
vtune tune_dc 0 {vtune_dc}
vstep tune_src tune_dc dc 0 ac 0 pulse(0 {vstep_size} 40n 200p 200p 1u 2u)
rtune tune_src vin 100
vref ref_src 0 0.9
rref ref_src vref 1k
cref vref 0 10p

xbias vdd 0 ibias en_bias vref ib_h ib_l ib_split ib_mix ib_if vbias_h vbias_l bias
xsplit vdd 0 ib_split en_bias vin vref vout vfb split
xvco vdd 0 ib_l en_l vfb vbias_l tank_p tank_n vco_l
* vtune_l's wiring in the drawn core, 43 fF to vss and its neighbours (make layout, lorband.wiring)
cw_vtune_l vfb 0 43f

* replica of the splitter's output device M7 at the labelled nets' voltages, for its headroom:
* extraction renumbers the splitter's devices, so M7's own operating point can't be read
erep_gate rep_gate 0 xsplit.stage1 0 1
erep_drain rep_drain 0 vout 0 1
xrep rep_drain rep_gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=12 nf=1 m=52 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242

* loop broken at the op-amp output, bank on the vfb side
vprobe vfb vout dc 0 ac 0
iinj 0 vout dc 0 ac 0

.control
save v(vout) v(vfb) v(vin) v(vref) v(tune_src) vprobe#branch
let end = 0
let failed = 0
dowhile end < 2
  if end = 0
    alterparam vtune_dc = 0.30
    alterparam vstep_size = 5m
  else
    alterparam vtune_dc = 1.50
    alterparam vstep_size = -5m
  end
  reset

  * output device headroom and dc error at this end
  op
  let headroom = 1e3*(abs(@m.xrep.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrep.msky130_fd_pr__pfet_01v8[vdsat]))
  let error = 1e3*(v(vfb) - 2*v(vref) + v(vin))
  let pin_current = 1e6*(v(tune_src) - v(vin))/100
  if end = 0
    set headroom_low = $&headroom
    set error_low = $&error
    set pin_low = $&pin_current
  else
    set headroom_high = $&headroom
    set error_high = $&error
    set pin_high = $&pin_current
  end

  * voltage injection
  alter @vprobe[acmag] = 1
  ac dec 40 10k 2g
  set vplot = $curplot

  * current injection
  alter @vprobe[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10k 2g
  set iplot = $curplot

  * closed loop from the tuning pin
  alter @iinj[acmag] = 0
  alter @vstep[acmag] = 1
  ac dec 40 10k 2g
  let closed = v(vfb)/v(vin)
  let closed_db = db(closed/closed[0])
  let bandwidth = 0
  meas ac bandwidth when closed_db=-3 fall=1

  * loop gain, middlebrook
  let tv = -{$vplot}.v(vout)/{$vplot}.v(vfb)
  let ib_probe = -{$iplot}.vprobe#branch
  let ti = (1 - ib_probe)/ib_probe
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let crossover = 0
  let phase = 1000
  meas ac crossover when loop_db=0 fall=1
  meas ac phase find loop_phase when loop_db=0 fall=1
  let margin = 180 + phase
  if bandwidth = 0 | crossover = 0 | phase = 1000
    let failed = 1
  end
  if end = 0
    set margin_low = $&margin
    set crossover_low = $&crossover
    set bandwidth_low = $&bandwidth
  else
    set margin_high = $&margin
    set crossover_high = $&crossover
    set bandwidth_high = $&bandwidth
  end

  * small step, real edge
  tran 50p 200n
  let before = 0
  let after = 0
  let lowest = 0
  let highest = 0
  meas tran before avg v(vfb) from=30n to=39.9n
  meas tran after avg v(vfb) from=170n to=200n
  meas tran lowest min v(vfb) from=40n to=170n
  meas tran highest max v(vfb) from=40n to=170n
  if before = after
    let failed = 1
  end
  if after < before
    let overshoot = (after - lowest)/(before - after)
  else
    let overshoot = (highest - after)/(after - before)
  end

  * margin from the overshoot
  * a step without overshoot gives only a lower bound, which is taken at zeta = 1
  if overshoot > 1e-4
    let zeta = -ln(overshoot)/sqrt(pi^2 + ln(overshoot)^2)
    let margin_step = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  else
    let margin_step = 76.35
  end
  if end = 0
    set overshoot_low = $&overshoot
    set margin_step_low = $&margin_step
  else
    set overshoot_high = $&overshoot
    set margin_step_high = $&margin_step
  end
  let end = end + 1
end

* worse end
let pm_030 = $margin_low
let pm_150 = $margin_high
if pm_030 <= pm_150
  let phase_margin = pm_030
  let ugf = $crossover_low/1e6
  let pm_step = $margin_step_low
else
  let phase_margin = pm_150
  let ugf = $crossover_high/1e6
  let pm_step = $margin_step_high
end
let pm_difference = abs(phase_margin - pm_step)
let closed_loop = $bandwidth_low/1e6
if $bandwidth_high < $bandwidth_low
  let closed_loop = $bandwidth_high/1e6
end
let step_overshoot = 100*$overshoot_low
if $overshoot_high > $overshoot_low
  let step_overshoot = 100*$overshoot_high
end

let output_margin = $headroom_low
if $headroom_high < $headroom_low
  let output_margin = $headroom_high
end
let vtune_l_error = $error_low
if abs($error_high) > abs($error_low)
  let vtune_l_error = $error_high
end

if failed = 0
  echo "phase_margin_deg = $&phase_margin"
  echo "ugf_mhz = $&ugf"
  echo "closed_loop_mhz = $&closed_loop"
  echo "step_overshoot_pct = $&step_overshoot"
  echo "pm_step_deg = $&pm_step"
  echo "pm_difference_deg = $&pm_difference"
  echo "phase_margin_030_deg = $&pm_030"
  echo "phase_margin_150_deg = $&pm_150"
  echo "output_margin_mv = $&output_margin"
  echo "output_margin_030_mv = $headroom_low"
  echo "output_margin_150_mv = $headroom_high"
  echo "vtune_l_error_mv = $&vtune_l_error"
  echo "vtune_l_error_030_mv = $error_low"
  echo "vtune_l_error_150_mv = $error_high"
  echo "vtune_current_030_ua = $pin_low"
  echo "vtune_current_150_ua = $pin_high"
else
  echo "stability: a measurement failed, no figures printed"
end
.endc
.end
