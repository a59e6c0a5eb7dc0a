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
ecm_h_half cm_h_half 0 xdut.xvcoh.xcore.gate_p 0 0.5
ecm_h cm_h cm_h_half xdut.xvcoh.xcore.gate_n 0 0.5
ecm_l_half cm_l_half 0 xdut.xvcol.xcore.gate_p 0 0.5
ecm_l cm_l cm_l_half xdut.xvcol.xcore.gate_n 0 0.5

* poly resistor stand-ins
* The kit's res_high_po is noiseless in ngspice. Each poly resistor of the tuning paths gets an ideal
* resistor of its value, shorted by a 0 V source, whose noise current is copied across the poly one.
rs_split_in ns_split_in 0 1k
vs_split_in ns_split_in 0 0
fs_split_in vtune xdut.xsplit.vminus vs_split_in 1
rs_split_fb ns_split_fb 0 1k
vs_split_fb ns_split_fb 0 0
fs_split_fb xdut.vtune_l xdut.xsplit.vminus vs_split_fb 1
rs_split_null ns_split_null 0 1k
vs_split_null ns_split_null 0 0
fs_split_null xdut.xsplit.comp xdut.xsplit.stage1 vs_split_null 1

rs_tap_top ns_tap_top 0 1k
vs_tap_top ns_tap_top 0 0
fs_tap_top vref xdut.xbias.source_h vs_tap_top 1
rs_tap_mid ns_tap_mid 0 1k
vs_tap_mid ns_tap_mid 0 0
fs_tap_mid xdut.xbias.source_h xdut.xbias.source_l vs_tap_mid 1
rs_tap_bottom ns_tap_bottom 0 1k
vs_tap_bottom ns_tap_bottom 0 0
fs_tap_bottom xdut.xbias.source_l 0 vs_tap_bottom 1

rs_h_gate_p ns_h_gate_p 0 1k
vs_h_gate_p ns_h_gate_p 0 0
fs_h_gate_p xdut.xvcoh.xcore.gate_p xdut.vbias_h vs_h_gate_p 1
rs_h_gate_n ns_h_gate_n 0 1k
vs_h_gate_n ns_h_gate_n 0 0
fs_h_gate_n xdut.xvcoh.xcore.gate_n xdut.vbias_h vs_h_gate_n 1
rs_h_sd ns_h_sd 0 1k
vs_h_sd ns_h_sd 0 0
fs_h_sd xdut.xvcoh.xcore.sd vtune vs_h_sd 1

rs_l_gate_p ns_l_gate_p 0 1k
vs_l_gate_p ns_l_gate_p 0 0
fs_l_gate_p xdut.xvcol.xcore.gate_p xdut.vbias_l vs_l_gate_p 1
rs_l_gate_n ns_l_gate_n 0 1k
vs_l_gate_n ns_l_gate_n 0 0
fs_l_gate_n xdut.xvcol.xcore.gate_n xdut.vbias_l vs_l_gate_n 1
rs_l_sd ns_l_sd 0 1k
vs_l_sd ns_l_sd 0 0
fs_l_sd xdut.xvcol.xcore.sd xdut.vtune_l vs_l_sd 1

* kit resistors of the same sizes, which give each stand-in its value at the corner
xvalue_split nvalue_split 0 0 sky130_fd_pr__res_high_po W=0.69 L=216
vvalue_split nvalue_split 0 0.1
xvalue_null nvalue_null 0 0 sky130_fd_pr__res_high_po W=1 L=8
vvalue_null nvalue_null 0 0.1
xvalue_tap_top nvalue_tap_top 0 0 sky130_fd_pr__res_high_po W=0.35 L=70
vvalue_tap_top nvalue_tap_top 0 0.1
xvalue_tap_mid nvalue_tap_mid 0 0 sky130_fd_pr__res_high_po W=0.35 L=22
vvalue_tap_mid nvalue_tap_mid 0 0.1
xvalue_tap_bottom nvalue_tap_bottom 0 0 sky130_fd_pr__res_high_po W=0.35 L=94
vvalue_tap_bottom nvalue_tap_bottom 0 0.1
xvalue_gate nvalue_gate 0 0 sky130_fd_pr__res_high_po W=0.69 L=10
vvalue_gate nvalue_gate 0 0.1
xvalue_sd nvalue_sd 0 0 sky130_fd_pr__res_high_po W=1.41 L=1
vvalue_sd nvalue_sd 0 0.1

.control
set wr_singlescale
set wr_vecnames

* stand-in values
op
let r_split = 0.1/abs(i(vvalue_split))
let r_null = 0.1/abs(i(vvalue_null))
let r_tap_top = 0.1/abs(i(vvalue_tap_top))
let r_tap_mid = 0.1/abs(i(vvalue_tap_mid))
let r_tap_bottom = 0.1/abs(i(vvalue_tap_bottom))
let r_gate = 0.1/abs(i(vvalue_gate))
let r_sd = 0.1/abs(i(vvalue_sd))
alter rs_split_in = $&r_split
alter rs_split_fb = $&r_split
alter rs_split_null = $&r_null
alter rs_tap_top = $&r_tap_top
alter rs_tap_mid = $&r_tap_mid
alter rs_tap_bottom = $&r_tap_bottom
alter rs_h_gate_p = $&r_gate
alter rs_h_gate_n = $&r_gate
alter rs_h_sd = $&r_sd
alter rs_l_gate_p = $&r_gate
alter rs_l_gate_n = $&r_gate
alter rs_l_sd = $&r_sd
echo "standin split_ohm = $&r_split"
echo "standin null_ohm = $&r_null"
echo "standin tap_top_ohm = $&r_tap_top"
echo "standin tap_mid_ohm = $&r_tap_mid"
echo "standin tap_bottom_ohm = $&r_tap_bottom"
echo "standin gate_ohm = $&r_gate"
echo "standin sd_ohm = $&r_sd"
destroy all

* VCO_L steered by vtune_l less its gates, VCO_H by its gates less vtune, both at the bank's sd node;
* vref is the input, so onoise over inoise is each output's gain from vref
foreach point 0.30 0.90 1.50
  alter vtune dc = $point
  noise v(xdut.xvcol.xcore.sd, cm_l) vref dec 10 100k 10meg 1
  setplot previous
  wrdata noise_l_$point onoise_spectrum inoise_spectrum onoise_rs_split_in onoise_rs_split_fb onoise_rs_split_null onoise_rs_tap_top onoise_rs_tap_mid onoise_rs_tap_bottom onoise_rs_l_gate_p onoise_rs_l_gate_n onoise_rs_l_sd
  destroy all
  noise v(cm_h, xdut.xvcoh.xcore.sd) vref dec 10 100k 10meg 1
  setplot previous
  wrdata noise_h_$point onoise_spectrum inoise_spectrum onoise_rs_tap_top onoise_rs_tap_mid onoise_rs_tap_bottom onoise_rs_h_gate_p onoise_rs_h_gate_n onoise_rs_h_sd
  destroy all
  noise v(xdut.vtune_l) vref dec 10 100k 10meg 1
  setplot previous
  wrdata noise_split_$point onoise_spectrum inoise_spectrum onoise_rs_split_in onoise_rs_split_fb onoise_rs_split_null
  destroy all
end
.endc
.end
