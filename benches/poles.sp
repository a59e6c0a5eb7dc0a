mixer load, ladder and buffer poles in the drawn core, with the VCOs off
.include spice/lorband.spice

vsup vdd 0 {vdd}

* reference, pins and enables; the VCOs stay off, so the tanks sit at vdd through their coils
iref vdd ibias 20u
rref_shunt vdd ibias 1meg
vtune vtune 0 0.9
vref_source vref_source 0 0.9
rvref vref_source vref 1k
cvref vref 0 10p
vlogic vdd_logic 0 {vdd}
ven on_drive 0 {vdd}
voff off_drive 0 0
xen_bias on_drive 0 0 vdd_logic vdd_logic en_bias sky130_fd_sc_hd__buf_2
xen_if on_drive 0 0 vdd_logic vdd_logic en_if sky130_fd_sc_hd__buf_2
xen_h off_drive 0 0 vdd_logic vdd_logic en_h sky130_fd_sc_hd__buf_2
xen_l off_drive 0 0 vdd_logic vdd_logic en_l sky130_fd_sc_hd__buf_2

xdut vdd 0 vtune vref ibias en_bias en_h en_l en_if if_p if_n lorband

* divider-input pair on its own supply
vdiv div_supply 0 {vdd}
xdivp div_n if_p div_tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivn div_p if_n div_tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
idiv div_tail 0 0.5m
rdivp div_supply div_p 800
rdivn div_supply div_n 800

* test current into the quad drains
iinj xdut.xcore.xmixer.drain_n xdut.xcore.xmixer.drain_p dc 0 ac 1

* .pz returns spurious right-half-plane poles on this netlist, so each pole comes from a
* least-squares fit of |H(0)/H(f)|^2 - 1, a polynomial in f^2, over 1 MHz to 2 GHz
.control
ac lin 41 1meg 2.001g
let u = (real(frequency)/1e9)^2

* ladder: transimpedance from the quad drains to the buffer input, two real poles
let zl = v(xdut.xcore.mix_p, xdut.xcore.mix_n)
let yl = mag(zl[0]/zl)^2 - 1
let s2 = mean(u*u)
let s3 = mean(u*u*u)
let s4 = mean(u*u*u*u)
let r1 = mean(yl*u)
let r2 = mean(yl*u*u)
let det = s2*s4 - s3*s3
let c1 = (r1*s4 - r2*s3)/det
let c2 = (s2*r2 - s3*r1)/det
* a near-coincident pair can fit with a slightly negative discriminant, and is then
* reported as two poles at its natural frequency
let disc = c1*c1 - 4*c2
if disc < 0
  let disc = 0
end
let root = sqrt(disc)
let pole1 = 1/sqrt((c1 + root)/2)
let pole2 = 1/sqrt((c1 - root)/2)

* buffer: one real pole at its output
let hb = v(if_p, if_n)/v(xdut.xcore.mix_p, xdut.xcore.mix_n)
let yb = mag(hb[0]/hb)^2 - 1
let pole3 = sqrt(mean(u*u)/mean(yb*u))

echo "pole1_ghz = $&pole1"
echo "pole2_ghz = $&pole2"
echo "pole3_ghz = $&pole3"
let gain = real(hb[0])
echo "buffer_gain = $&gain"
.endc
.end
