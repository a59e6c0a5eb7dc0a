vco_h core alone with its coil and the mixer's quad gates as load
.include spice/coil.spice
.include spice/vco_h.spice

.param vt=0.30
vsupply vdd 0 {vdd}
vctl vctl 0 {vt}
ven en 0 {vdd}

* tap and reference current at their operating point at tt (bench taps)
vbias vbias 0 1.2122
iref vdd ib 330u

xvco vdd 0 ib en vctl vbias tank_p tank_n vco_h

* quad of the mixer: two gates on each tank, each pair on its own 1.25 mA tail, bodies on the sources
xq1 vdd tank_p quad_a quad_a sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018
xq2 vdd tank_n quad_a quad_a sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018
xq3 vdd tank_n quad_b quad_b sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018
xq4 vdd tank_p quad_b quad_b sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018
iquad_a quad_a 0 1.25m
iquad_b quad_b 0 1.25m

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
