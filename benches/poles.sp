mixer load, ladder and buffer poles
vsup vdd 0 {vdd}
vgnd vss 0 0

* bias and enable
ibm vdd ib_mix 20u
rbm vdd ib_mix 1meg
ibb vdd ib_if 20u
rbb vdd ib_if 1meg
ven en_drive 0 {vdd}
xen en_drive vss vss vdd vdd en_if sky130_fd_sc_hd__buf_1

* tank nodes at their dc level through the vco source resistance
vlo lo_dc 0 {vdd}
rlop lo_dc lo_p 50
rlon lo_dc lo_n 50
vrf rf_dc 0 {vdd}
rrfp rf_dc rf_p 50
rrfn rf_dc rf_n 50

xmix vdd vss ib_mix en_if lo_p lo_n rf_p rf_n mix_p mix_n mixer
xbuf vdd vss ib_if en_if mix_p mix_n if_p if_n ifbuf

* divider-input pair on its own supply
vdiv div_supply 0 {vdd}
xdivp div_n if_p div_tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivn div_p if_n div_tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
idiv div_tail 0 0.5m
rdivp div_supply div_p 800
rdivn div_supply div_n 800

* test current into the quad drains
iinj xmix.drain_n xmix.drain_p dc 0 ac 1

* .pz returns spurious right-half-plane poles on this netlist, so each pole comes from a
* least-squares fit of |H(0)/H(f)|^2 - 1, a polynomial in f^2, over 1 MHz to 2 GHz
.control
ac lin 41 1meg 2.001g
let u = (real(frequency)/1e9)^2

* ladder: transimpedance from the quad drains to the buffer input, two real poles
let zl = v(mix_p, mix_n)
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
let hb = v(if_p, if_n)/v(mix_p, mix_n)
let yb = mag(hb[0]/hb)^2 - 1
let pole3 = sqrt(mean(u*u)/mean(yb*u))

echo "pole1_ghz = $&pole1"
echo "pole2_ghz = $&pole2"
echo "pole3_ghz = $&pole3"
let gain = real(hb[0])
echo "buffer_gain = $&gain"
.endc
.end
