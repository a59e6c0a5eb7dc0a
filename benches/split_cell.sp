splitter loop stability on the cell alone, into a lumped stand-in for the vco_l bank
vsupply vdd 0 {vdd}

.param vtune_dc=0.30 bank_c=2.39p

* 20 uA reference with 1 Mohm beside it, enable at vdd
iref vdd ib 20u
rref_shunt vdd ib 1meg
ven en 0 {vdd}

* tuning voltage and reference as in benches/stability.sp
vtune tune_src 0 {vtune_dc}
rtune tune_src vin 100
vref ref_src 0 0.9
rref ref_src vref 1k
cref vref 0 10p

xdut vdd 0 ib en vin vref vout vfb split

* vco_l's bank at vtune_l, from an .ac run of the drawn vco_core_l held off with its
* coil and the bias cell, at tt: 508 ohm in series with 2.39 pF at vtune_l 1.50 V
* (vtune 0.30 V) or 5.20 pF at vtune_l 0.30 V, within 2 % from 25 to 400 MHz. The tt
* values serve every corner; the bank moves by about 10 % over them
rbank vfb bank 508
cbank bank 0 {bank_c}
* vtune_l's wiring in the drawn core (make layout, lorband.wiring)
cw_vtune_l vfb 0 43f

* loop broken at the op-amp output, bank on the vfb side
vprobe vfb vout dc 0 ac 0
iinj 0 vout dc 0 ac 0

.control
save v(vout) v(vfb) vprobe#branch
let end = 0
let failed = 0
dowhile end < 2
  if end = 0
    alterparam vtune_dc = 0.30
    alterparam bank_c = 2.39p
  else
    alterparam vtune_dc = 1.50
    alterparam bank_c = 5.20p
  end
  reset

  * voltage injection
  alter @vprobe[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10k 2g
  set vplot = $curplot

  * current injection
  alter @vprobe[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10k 2g
  set iplot = $curplot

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
  if crossover = 0 | phase = 1000
    let failed = 1
  end
  let margin = 180 + phase
  if end = 0
    set margin_low = $&margin
    set crossover_low = $&crossover
  else
    set margin_high = $&margin
    set crossover_high = $&crossover
  end
  let end = end + 1
end

let pm_030 = $margin_low
let pm_150 = $margin_high
let phase_margin = pm_030
if pm_150 < pm_030
  let phase_margin = pm_150
end
let ugf_030 = $crossover_low/1e6
let ugf_150 = $crossover_high/1e6

if failed = 0
  echo "phase_margin_deg = $&phase_margin"
  echo "phase_margin_030_deg = $&pm_030"
  echo "phase_margin_150_deg = $&pm_150"
  echo "ugf_030_mhz = $&ugf_030"
  echo "ugf_150_mhz = $&ugf_150"
else
  echo "split_cell: a measurement failed, no figures printed"
end
.endc
.end
