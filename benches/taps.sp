bank taps against the replica threshold
vdd vdd 0 {vdd}

iref vdd ibias 20u
rref vdd ibias 1meg
vref_source vref_source 0 0.9
rvref vref_source vref 1k
cvref vref 0 10p
ven en_source 0 {vdd}
ren en_source en 1k

xbias vdd 0 ibias en vref ib_h ib_l ib_split ib_mix ib_if vbias_h vbias_l bias

* each block's own reference diode
xdh ib_h ib_h 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=16
xdl ib_l ib_l 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=16
xds ib_split ib_split 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xdm ib_mix ib_mix 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xdi ib_if ib_if 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1

* the replicas' threshold, read from copies held at their labelled nets, since extraction renumbers the cell's devices
erep_h_gate rep_h_gate 0 xbias.ref_h 0 1
erep_h_source rep_h_source 0 xbias.source_h 0 1
erep_l_gate rep_l_gate 0 xbias.ref_l 0 1
erep_l_source rep_l_source 0 xbias.source_l 0 1
xrep_h rep_h_gate rep_h_gate rep_h_source 0 sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=1
xrep_l rep_l_gate rep_l_gate rep_l_source 0 sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=1

.control
op
let vth_h = @m.xrep_h.msky130_fd_pr__nfet_01v8[vth]
let vth_l = @m.xrep_l.msky130_fd_pr__nfet_01v8[vth]
let tap_h = v(vbias_h)
let tap_l = v(vbias_l)
let source_h = v(xbias.source_h)
let source_l = v(xbias.source_l)
let tap_minus_vth_h = (tap_h - vth_h)*1000
let tap_minus_vth_l = (tap_l - vth_l)*1000
let overdrive_h = (tap_h - source_h - vth_h)*1000
let overdrive_l = (tap_l - source_l - vth_l)*1000
let buffer_offset_h = (tap_h - v(xbias.ref_h))*1000
let buffer_offset_l = (tap_l - v(xbias.ref_l))*1000
let ib_h = @m.xdh.msky130_fd_pr__nfet_01v8[id]*1e6
let ib_l = @m.xdl.msky130_fd_pr__nfet_01v8[id]*1e6
let supply = -i(vdd)*1e6
let vref_draw = i(vref_source)*-1e6
echo "tap_h_v = $&tap_h"
echo "tap_l_v = $&tap_l"
echo "vth_h_v = $&vth_h"
echo "vth_l_v = $&vth_l"
echo "source_h_v = $&source_h"
echo "source_l_v = $&source_l"
echo "tap_minus_vth_h_mv = $&tap_minus_vth_h"
echo "tap_minus_vth_l_mv = $&tap_minus_vth_l"
echo "overdrive_h_mv = $&overdrive_h"
echo "overdrive_l_mv = $&overdrive_l"
echo "buffer_offset_h_mv = $&buffer_offset_h"
echo "buffer_offset_l_mv = $&buffer_offset_l"
echo "ib_h_ua = $&ib_h"
echo "ib_l_ua = $&ib_l"
echo "supply_ua = $&supply"
echo "vref_draw_ua = $&vref_draw"
.endc
.end
