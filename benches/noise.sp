lorband tuning-path noise at vtune 0.30, 0.90 and 1.50 V
.include spice/lorband.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}
vtune vtune_src 0 0.9
vref vref_src 0 dc 0.9 ac 1
ven_bias en_bias_in 0 {vdd}
ven_h en_h_in 0 0
ven_l en_l_in 0 0
ven_if en_if_in 0 0

xfixture vdd vtune_src vref_src en_bias_in en_h_in en_l_in en_if_in
+ vtune vref ibias en_bias en_h en_l en_if if_p if_n fixture
xdut vdd 0 vtune vref ibias en_bias en_h en_l en_if if_p if_n lorband

* gate common modes, as noiseless sums
ecm_h_half cm_h_half 0 xdut.xcore.xvcoh.gate_p 0 0.5
ecm_h cm_h cm_h_half xdut.xcore.xvcoh.gate_n 0 0.5
ecm_l_half cm_l_half 0 xdut.xcore.xvcol.gate_p 0 0.5
ecm_l cm_l cm_l_half xdut.xcore.xvcol.gate_n 0 0.5

* The kit's res_high_po makes its own thermal noise in the corner models loaded here, so no stand-in
* is added, which would count it twice. A lone kit resistor's noise is checked against 4kTR instead,
* with a copy that reads its value.
xprobe nprobe 0 0 sky130_fd_pr__res_high_po W=0.69 L=216
cprobe nprobe 0 10p
xvalue nvalue 0 0 sky130_fd_pr__res_high_po W=0.69 L=216
vvalue nvalue 0 0.1

.control
set wr_singlescale
set wr_vecnames

* the probe resistor's value, and its noise well below its 160 kHz corner
op
let r_probe = 0.1/abs(i(vvalue))
echo "probe_ohm $&r_probe" > probe
destroy all
noise v(nprobe) vref dec 1 1k 10k
setplot noise1
let probe_density = onoise_spectrum[0]
echo "probe_density $&probe_density" >> probe
destroy all

* VCO_L steered by vtune_l less its gates, VCO_H by its gates less vtune, both at the bank's sd node;
* vref is the input, so onoise over inoise is each output's gain from vref
foreach point 0.30 0.90 1.50
  alter vtune dc = $point
  noise v(xdut.xcore.xvcol.sd, cm_l) vref dec 10 100k 10meg 1
  setplot previous
  wrdata noise_l_$point all
  destroy all
  noise v(cm_h, xdut.xcore.xvcoh.sd) vref dec 10 100k 10meg 1
  setplot previous
  wrdata noise_h_$point all
  destroy all
  noise v(xdut.xcore.vtune_l) vref dec 10 100k 10meg 1
  setplot previous
  wrdata noise_split_$point all
  destroy all
end
.endc
.end
