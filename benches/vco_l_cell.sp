vco_l core alone with its coil and the mixer's rf port as load
.include spice/coil.spice
.include spice/vco_l.spice

.param vt=0.30
vsupply vdd 0 {vdd}
vctl vctl 0 {vt}
ven en 0 {vdd}

* tap and reference current at their operating point at tt (bench taps)
vbias vbias 0 1.0846
iref vdd ib 330u

xvco vdd 0 ib en vctl vbias tank_p tank_n vco_l

* rf port of the mixer on each tank as its schematic draws it: coupling MIM, shunt MIM, gate bias
* resistor and the rf pair gate on its 1.25 mA share of the tail, whose 0.75 V gate bias is an estimate
vrf_bias rf_bias 0 0.75
xcc_p tank_p rf_p sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 mf=1
xcs_p rf_p 0 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 mf=1
xrg_p rf_p rf_bias 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
xrf_p vdd rf_p rf_sp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd=0.006 nrs=0.006
irf_p rf_sp 0 1.25m
xcc_n tank_n rf_n sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 mf=1
xcs_n rf_n 0 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 mf=1
xrg_n rf_n rf_bias 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
xrf_n vdd rf_n rf_sn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd=0.006 nrs=0.006
irf_n rf_sn 0 1.25m

* a 100 ps current kick starts the oscillation, and the record begins at 130 ns, once the gate bias network has settled
ikick tank_n tank_p pulse(0 4m 50p 20p 20p 80p 1)

.control
set wr_singlescale
set wr_vecnames
save v(tank_p) v(tank_n)
foreach vt 0.30 1.50
  alterparam vt = $vt
  reset
  tran 2p 150n 130n 2p
  wrdata cell_$vt v(tank_p) v(tank_n)
  destroy all
end
.endc
.end
