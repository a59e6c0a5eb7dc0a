IF buffer alone, gain and output pole into the divider-input pair
vsupply vdd 0 {vdd}

* 20 uA reference with 1 Mohm beside it
iref vdd ib 20u
rref_shunt vdd ib 1meg

* enable from a kit buffer on its own supply
vlogic vdd_logic 0 {vdd}
ven en_in 0 {vdd}
xbuf_en en_in 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2

* inputs at the mixer's output common mode, which sits 0.26 to 0.34 V under vdd over the corners
vin_p in_p 0 {vdd - 0.30} ac 0.5
vin_n in_n 0 {vdd - 0.30} ac -0.5

xdut vdd 0 ib en in_p in_n out_p out_n ifbuf

* divider-input pair on its own supply, as in the poles bench
vdiv div_supply 0 {vdd}
xdivp div_n out_p div_tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivn div_p out_n div_tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
idiv div_tail 0 0.5m
rdivp div_supply div_p 800
rdivn div_supply div_n 800

* one real pole from a least-squares fit of |H(0)/H(f)|^2 - 1 against f^2, as the poles bench takes it
.control
ac lin 41 1meg 2.001g
let u = (real(frequency)/1e9)^2
let h = v(out_p, out_n)/v(in_p, in_n)
let y = mag(h[0]/h)^2 - 1
let pole = sqrt(mean(u*u)/mean(y*u))
let gain = real(h[0])
echo "pole_ghz = $&pole"
echo "gain = $&gain"
op
let tail_vds = v(xdut.tail)
echo "tail_vds = $&tail_vds"
.endc
.end
