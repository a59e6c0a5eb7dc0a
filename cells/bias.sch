v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos mirror: 10 x 3/3 units, 20 uA per block at 0.26 V vdsat. the diode is common to every branch, so the 3/3 unit keeps its mismatch at 0.7 % of each VCO tail where 1/1 units gave 2.2 %} -60 -120 0 0 0.2 0.2 {}
T {turns every pmos output off while en is low} -420 -80 0 0 0.2 0.2 {}
T {one reference branch per block} 180 60 0 0 0.2 0.2 {}
T {ib_h and ib_l: 160 units each, 320 uA, for the 16-unit tail references of the VCO cores at the 20 uA unit current} 180 90 0 0 0.2 0.2 {}
T {tap feeds: one 2 uA unit each into the replica node ref, which no bank loads. feed less sink flows into the divider (about 40 kohm), so a 1/1 unit pair moved each tap by 15 mV sigma, and the 3/3 units hold it near 5 mV} 1160 -120 0 0 0.2 0.2 {}
T {replicas: 4 x 5/0.35, the bank unit, at 0.5 uA per unit, where the overdrive drift offsets the divider drift over corners} 1100 240 0 0 0.2 0.2 {}
T {sinks take the replica current back out of the divider, so only the mirror error reaches it. 3/3 units, as the ibias diode and its mirror} 1100 800 0 0 0.2 0.2 {}
T {divider on vref: about 5 uA, 3.3 uA as drawn in 93 equal 2 um segments whose heads add about 45 %. the ratio holds the replica sources at 0.62 and 0.50 of vref} 1650 120 0 0 0.2 0.2 {}
T {bank line decoupling, also the buffer's load at high frequency} 1860 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=3 W=3 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pgate}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -320 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} -280 30 0 1 {name=l7 lab=pgate}
C {lab_pin.sym} -280 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 L=3 W=3 nf=1 mult=160 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=ib_h}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 L=3 W=3 nf=1 mult=160 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=ib_l}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=3 W=3 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=ib_split}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M6 L=3 W=3 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=ib_mix}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7 L=3 W=3 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=ib_if}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M8 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 1220 30 0 1 {name=l31 lab=ref_h}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M9 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l34 lab=pgate}
C {lab_pin.sym} 1420 30 0 1 {name=l35 lab=ref_l}
C {lab_pin.sym} 1420 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M10 L=3 W=3 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=ibias}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 20 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M11 L=3 W=3 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l41 lab=mirror}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 320 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l45 lab=pgate}
C {lab_pin.sym} 280 200 0 0 {name=l46 lab=en}
C {lab_pin.sym} 320 230 0 1 {name=l47 lab=mirror}
C {lab_pin.sym} 320 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M13 L=0.35 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l49 lab=ref_h}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=ref_h}
C {lab_pin.sym} 1220 330 0 1 {name=l51 lab=source_h}
C {lab_pin.sym} 1220 300 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M14 L=0.35 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l53 lab=ref_l}
C {lab_pin.sym} 1380 300 0 0 {name=l54 lab=ref_l}
C {lab_pin.sym} 1420 330 0 1 {name=l55 lab=source_l}
C {lab_pin.sym} 1420 300 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l57 lab=source_h}
C {lab_pin.sym} 1180 500 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1220 530 0 1 {name=l59 lab=sink_h}
C {lab_pin.sym} 1220 500 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l61 lab=source_l}
C {lab_pin.sym} 1380 500 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1420 530 0 1 {name=l63 lab=sink_l}
C {lab_pin.sym} 1420 500 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M17 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l65 lab=sink_h}
C {lab_pin.sym} 1180 700 0 0 {name=l66 lab=sink_gate}
C {lab_pin.sym} 1220 730 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M18 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l69 lab=sink_l}
C {lab_pin.sym} 1380 700 0 0 {name=l70 lab=sink_gate}
C {lab_pin.sym} 1420 730 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1420 700 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 200 0 0 {name=R1 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 170 0 0 {name=l73 lab=vref}
C {lab_pin.sym} 1700 230 0 0 {name=l74 lab=source_h}
C {lab_pin.sym} 1680 200 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 400 0 0 {name=R2 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 370 0 0 {name=l76 lab=source_h}
C {lab_pin.sym} 1700 430 0 0 {name=l77 lab=source_l}
C {lab_pin.sym} 1680 400 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 600 0 0 {name=R3 W=0.35 L=94 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 570 0 0 {name=l79 lab=source_l}
C {lab_pin.sym} 1700 630 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1680 600 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l82 lab=vbias_h}
C {lab_pin.sym} 1900 230 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 400 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l84 lab=vbias_l}
C {lab_pin.sym} 1900 430 0 0 {name=l85 lab=vss}
T {bank line buffers: 0.6 kohm out, where the replica alone gave 75 kohm, so the bank network's dc under oscillation (about 0.15 uA in a 4 ps transient) moves a tap by under 0.1 mV} 2500 -250 0 0 0.2 0.2 {}
T {filter: 500 kohm and 14 pF (17 x 10/10) hold the buffer input about 35 dB under the noise of ref at 1 MHz, which the sinks, feeds and divider set} 2500 -220 0 0 0.2 0.2 {}
T {input pair: 640/2 at 80 uA each in weak inversion, 1.7 mS. the pair adds about 6 nV/rtHz at 1 MHz, and its area keeps 1/f noise under the thermal floor there} 2500 -190 0 0 0.2 0.2 {}
T {cascodes: 1000/0.5 lvt with gates on the output hold both input drains at one voltage, which keeps the offset under 1 mV} 2500 -160 0 0 0.2 0.2 {}
T {mirror: 80/4 lvt, 0.25 V of drain left to the cascode at 1.7 V. tail: 80 x 3/3 units, 160 uA, the unit of the ibias diode it copies} 2500 -130 0 0 0.2 0.2 {}
T {precharge: while the timer runs, the buffer follows ref through the 1/0.35 switch and carries the filter capacitor along. at release the 20/0.35 switch (about 200 ohm) joins the filter to the input, and the dummy of the same size returns the channel charge} 2500 -100 0 0 0.2 0.2 {}
T {start-up kick: lifts the output until the cascodes conduct, off above about 0.6 V} 2500 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 100 0 0 {name=R4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 70 0 0 {name=l101 lab=ref_h}
C {lab_pin.sym} 2500 130 0 0 {name=l102 lab=filt_h}
C {lab_pin.sym} 2480 100 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=M19 L=10 W=10 nf=1 mult=17 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 2680 100 0 0 {name=l105 lab=filt_h}
C {lab_pin.sym} 2720 130 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2720 100 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 500 0 0 {name=M20 L=2 W=640 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 470 0 1 {name=l108 lab=inner_p_h}
C {lab_pin.sym} 2880 500 0 0 {name=l109 lab=in_h}
C {lab_pin.sym} 2920 530 0 1 {name=l110 lab=tail_h}
C {lab_pin.sym} 2920 500 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 500 0 0 {name=M21 L=2 W=640 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 470 0 1 {name=l112 lab=inner_n_h}
C {lab_pin.sym} 3080 500 0 0 {name=l113 lab=vbias_h}
C {lab_pin.sym} 3120 530 0 1 {name=l114 lab=tail_h}
C {lab_pin.sym} 3120 500 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 300 0 0 {name=M22 L=0.5 W=1000 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 270 0 1 {name=l116 lab=mirror_h}
C {lab_pin.sym} 2880 300 0 0 {name=l117 lab=vbias_h}
C {lab_pin.sym} 2920 330 0 1 {name=l118 lab=inner_p_h}
C {lab_pin.sym} 2920 300 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 300 0 0 {name=M23 L=0.5 W=1000 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 270 0 1 {name=l120 lab=vbias_h}
C {lab_pin.sym} 3080 300 0 0 {name=l121 lab=vbias_h}
C {lab_pin.sym} 3120 330 0 1 {name=l122 lab=inner_n_h}
C {lab_pin.sym} 3120 300 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 100 0 0 {name=M24 L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 2880 100 0 0 {name=l125 lab=mirror_h}
C {lab_pin.sym} 2920 130 0 1 {name=l126 lab=mirror_h}
C {lab_pin.sym} 2920 100 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 100 0 0 {name=M25 L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 70 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 3080 100 0 0 {name=l129 lab=mirror_h}
C {lab_pin.sym} 3120 130 0 1 {name=l130 lab=vbias_h}
C {lab_pin.sym} 3120 100 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l132 lab=tail_h}
C {lab_pin.sym} 2980 700 0 0 {name=l133 lab=en}
C {lab_pin.sym} 3020 730 0 1 {name=l134 lab=switch_h}
C {lab_pin.sym} 3020 700 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=M27 L=3 W=3 nf=1 mult=80 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l136 lab=switch_h}
C {lab_pin.sym} 2980 900 0 0 {name=l137 lab=tail_gate}
C {lab_pin.sym} 3020 930 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 3020 900 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 300 0 0 {name=M28 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l140 lab=ref_h}
C {lab_pin.sym} 2680 300 0 0 {name=l141 lab=run}
C {lab_pin.sym} 2720 330 0 1 {name=l142 lab=in_h}
C {lab_pin.sym} 2720 300 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 500 0 0 {name=M29 L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l144 lab=filt_h}
C {lab_pin.sym} 2680 500 0 0 {name=l145 lab=charge}
C {lab_pin.sym} 2720 530 0 1 {name=l146 lab=in_h}
C {lab_pin.sym} 2720 500 0 1 {name=l147 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 700 0 0 {name=M30 L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 670 0 1 {name=l148 lab=filt_h}
C {lab_pin.sym} 2680 700 0 0 {name=l149 lab=run}
C {lab_pin.sym} 2720 730 0 1 {name=l150 lab=filt_h}
C {lab_pin.sym} 2720 700 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 900 0 0 {name=M31 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 870 0 1 {name=l152 lab=filt_h}
C {lab_pin.sym} 2680 900 0 0 {name=l153 lab=hold}
C {lab_pin.sym} 2720 930 0 1 {name=l154 lab=vbias_h}
C {lab_pin.sym} 2720 900 0 1 {name=l155 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3400 100 0 0 {name=M32 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 70 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 3380 100 0 0 {name=l157 lab=vbias_h}
C {lab_pin.sym} 3420 130 0 1 {name=l158 lab=kick_h}
C {lab_pin.sym} 3420 100 0 1 {name=l159 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 300 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 270 0 1 {name=l160 lab=kick_h}
C {lab_pin.sym} 3380 300 0 0 {name=l161 lab=vbias_h}
C {lab_pin.sym} 3420 330 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 3420 300 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=M34 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l164 lab=boost_h}
C {lab_pin.sym} 3580 300 0 0 {name=l165 lab=kick_h}
C {lab_pin.sym} 3620 330 0 1 {name=l166 lab=vbias_h}
C {lab_pin.sym} 3620 300 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 100 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 70 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 3580 100 0 0 {name=l169 lab=en_n}
C {lab_pin.sym} 3620 130 0 1 {name=l170 lab=boost_h}
C {lab_pin.sym} 3620 100 0 1 {name=l171 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3900 100 0 0 {name=R5 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3900 70 0 0 {name=l172 lab=ref_l}
C {lab_pin.sym} 3900 130 0 0 {name=l173 lab=filt_l}
C {lab_pin.sym} 3880 100 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4100 100 0 0 {name=M36 L=10 W=10 nf=1 mult=17 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 70 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 4080 100 0 0 {name=l176 lab=filt_l}
C {lab_pin.sym} 4120 130 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 4120 100 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4300 500 0 0 {name=M37 L=2 W=640 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 470 0 1 {name=l179 lab=inner_p_l}
C {lab_pin.sym} 4280 500 0 0 {name=l180 lab=in_l}
C {lab_pin.sym} 4320 530 0 1 {name=l181 lab=tail_l}
C {lab_pin.sym} 4320 500 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 500 0 0 {name=M38 L=2 W=640 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 470 0 1 {name=l183 lab=inner_n_l}
C {lab_pin.sym} 4480 500 0 0 {name=l184 lab=vbias_l}
C {lab_pin.sym} 4520 530 0 1 {name=l185 lab=tail_l}
C {lab_pin.sym} 4520 500 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 300 0 0 {name=M39 L=0.5 W=1000 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4320 270 0 1 {name=l187 lab=mirror_l}
C {lab_pin.sym} 4280 300 0 0 {name=l188 lab=vbias_l}
C {lab_pin.sym} 4320 330 0 1 {name=l189 lab=inner_p_l}
C {lab_pin.sym} 4320 300 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 300 0 0 {name=M40 L=0.5 W=1000 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 270 0 1 {name=l191 lab=vbias_l}
C {lab_pin.sym} 4480 300 0 0 {name=l192 lab=vbias_l}
C {lab_pin.sym} 4520 330 0 1 {name=l193 lab=inner_n_l}
C {lab_pin.sym} 4520 300 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 100 0 0 {name=M41 L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4320 70 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 4280 100 0 0 {name=l196 lab=mirror_l}
C {lab_pin.sym} 4320 130 0 1 {name=l197 lab=mirror_l}
C {lab_pin.sym} 4320 100 0 1 {name=l198 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 100 0 0 {name=M42 L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 70 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 4480 100 0 0 {name=l200 lab=mirror_l}
C {lab_pin.sym} 4520 130 0 1 {name=l201 lab=vbias_l}
C {lab_pin.sym} 4520 100 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 700 0 0 {name=M43 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 670 0 1 {name=l203 lab=tail_l}
C {lab_pin.sym} 4380 700 0 0 {name=l204 lab=en}
C {lab_pin.sym} 4420 730 0 1 {name=l205 lab=switch_l}
C {lab_pin.sym} 4420 700 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4400 900 0 0 {name=M44 L=3 W=3 nf=1 mult=80 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 870 0 1 {name=l207 lab=switch_l}
C {lab_pin.sym} 4380 900 0 0 {name=l208 lab=tail_gate}
C {lab_pin.sym} 4420 930 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 4420 900 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 300 0 0 {name=M45 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4120 270 0 1 {name=l211 lab=ref_l}
C {lab_pin.sym} 4080 300 0 0 {name=l212 lab=run}
C {lab_pin.sym} 4120 330 0 1 {name=l213 lab=in_l}
C {lab_pin.sym} 4120 300 0 1 {name=l214 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 500 0 0 {name=M46 L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4120 470 0 1 {name=l215 lab=filt_l}
C {lab_pin.sym} 4080 500 0 0 {name=l216 lab=charge}
C {lab_pin.sym} 4120 530 0 1 {name=l217 lab=in_l}
C {lab_pin.sym} 4120 500 0 1 {name=l218 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 700 0 0 {name=M47 L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4120 670 0 1 {name=l219 lab=filt_l}
C {lab_pin.sym} 4080 700 0 0 {name=l220 lab=run}
C {lab_pin.sym} 4120 730 0 1 {name=l221 lab=filt_l}
C {lab_pin.sym} 4120 700 0 1 {name=l222 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 900 0 0 {name=M48 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4120 870 0 1 {name=l223 lab=filt_l}
C {lab_pin.sym} 4080 900 0 0 {name=l224 lab=hold}
C {lab_pin.sym} 4120 930 0 1 {name=l225 lab=vbias_l}
C {lab_pin.sym} 4120 900 0 1 {name=l226 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4800 100 0 0 {name=M49 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 70 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 4780 100 0 0 {name=l228 lab=vbias_l}
C {lab_pin.sym} 4820 130 0 1 {name=l229 lab=kick_l}
C {lab_pin.sym} 4820 100 0 1 {name=l230 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 300 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 270 0 1 {name=l231 lab=kick_l}
C {lab_pin.sym} 4780 300 0 0 {name=l232 lab=vbias_l}
C {lab_pin.sym} 4820 330 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 4820 300 0 1 {name=l234 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5000 300 0 0 {name=M51 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 270 0 1 {name=l235 lab=boost_l}
C {lab_pin.sym} 4980 300 0 0 {name=l236 lab=kick_l}
C {lab_pin.sym} 5020 330 0 1 {name=l237 lab=vbias_l}
C {lab_pin.sym} 5020 300 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5000 100 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 70 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 4980 100 0 0 {name=l240 lab=en_n}
C {lab_pin.sym} 5020 130 0 1 {name=l241 lab=boost_l}
C {lab_pin.sym} 5020 100 0 1 {name=l242 lab=vdd}
T {timer: one 2 uA unit into 16 pF (20 x 10/10) releases the precharge about 4 us after en, twice the replica's settling, and both scale with ibias} 2500 1140 0 0 0.2 0.2 {}
T {inverters: minimum size, the chain squares the slow ramp and sets the release order (hold, then charge, then run)} 2500 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1300 0 0 {name=M53 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1270 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 2480 1300 0 0 {name=l244 lab=pgate}
C {lab_pin.sym} 2520 1330 0 1 {name=l245 lab=ramp}
C {lab_pin.sym} 2520 1300 0 1 {name=l246 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1500 0 0 {name=M54 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 1 {name=l247 lab=ramp}
C {lab_pin.sym} 2480 1500 0 0 {name=l248 lab=en_n}
C {lab_pin.sym} 2520 1530 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 2520 1500 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1500 0 0 {name=M55 L=10 W=10 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1470 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2680 1500 0 0 {name=l252 lab=ramp}
C {lab_pin.sym} 2720 1530 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 2720 1500 0 1 {name=l254 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1300 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1270 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 2880 1300 0 0 {name=l256 lab=en}
C {lab_pin.sym} 2920 1330 0 1 {name=l257 lab=en_n}
C {lab_pin.sym} 2920 1300 0 1 {name=l258 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1500 0 0 {name=M57 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1470 0 1 {name=l259 lab=en_n}
C {lab_pin.sym} 2880 1500 0 0 {name=l260 lab=en}
C {lab_pin.sym} 2920 1530 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 2920 1500 0 1 {name=l262 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1300 0 0 {name=M58 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1270 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 3080 1300 0 0 {name=l264 lab=ramp}
C {lab_pin.sym} 3120 1330 0 1 {name=l265 lab=ramp_n}
C {lab_pin.sym} 3120 1300 0 1 {name=l266 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1500 0 0 {name=M59 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1470 0 1 {name=l267 lab=ramp_n}
C {lab_pin.sym} 3080 1500 0 0 {name=l268 lab=ramp}
C {lab_pin.sym} 3120 1530 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 3120 1500 0 1 {name=l270 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1300 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1270 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 3280 1300 0 0 {name=l272 lab=ramp_n}
C {lab_pin.sym} 3320 1330 0 1 {name=l273 lab=hold}
C {lab_pin.sym} 3320 1300 0 1 {name=l274 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1500 0 0 {name=M61 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1470 0 1 {name=l275 lab=hold}
C {lab_pin.sym} 3280 1500 0 0 {name=l276 lab=ramp_n}
C {lab_pin.sym} 3320 1530 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 3320 1500 0 1 {name=l278 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1300 0 0 {name=M62 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1270 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 3480 1300 0 0 {name=l280 lab=hold}
C {lab_pin.sym} 3520 1330 0 1 {name=l281 lab=charge}
C {lab_pin.sym} 3520 1300 0 1 {name=l282 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1500 0 0 {name=M63 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1470 0 1 {name=l283 lab=charge}
C {lab_pin.sym} 3480 1500 0 0 {name=l284 lab=hold}
C {lab_pin.sym} 3520 1530 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 3520 1500 0 1 {name=l286 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 1300 0 0 {name=M64 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 1270 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 3680 1300 0 0 {name=l288 lab=charge}
C {lab_pin.sym} 3720 1330 0 1 {name=l289 lab=run}
C {lab_pin.sym} 3720 1300 0 1 {name=l290 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1500 0 0 {name=M65 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 1470 0 1 {name=l291 lab=run}
C {lab_pin.sym} 3680 1500 0 0 {name=l292 lab=charge}
C {lab_pin.sym} 3720 1530 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 3720 1500 0 1 {name=l294 lab=vss}
T {line filters: charged before en, they keep the ibias diode's noise out of the buffer tails (50 kohm, 16 pF and the tails' own 12 pF) and the sinks (500 kohm, 4 pF). the tails leave triode at en and kick their line up by about 25 mV, so its time constant stays near 1.4 us, which the precharge timer outlasts} 4100 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4100 1300 0 0 {name=R6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4100 1270 0 0 {name=l295 lab=ibias}
C {lab_pin.sym} 4100 1330 0 0 {name=l296 lab=tail_gate}
C {lab_pin.sym} 4080 1300 0 0 {name=l297 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1300 0 0 {name=M66 L=10 W=10 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 1270 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 4280 1300 0 0 {name=l299 lab=tail_gate}
C {lab_pin.sym} 4320 1330 0 1 {name=l300 lab=vss}
C {lab_pin.sym} 4320 1300 0 1 {name=l301 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4500 1300 0 0 {name=R7 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4500 1270 0 0 {name=l302 lab=ibias}
C {lab_pin.sym} 4500 1330 0 0 {name=l303 lab=sink_gate}
C {lab_pin.sym} 4480 1300 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4700 1300 0 0 {name=M67 L=10 W=10 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 1270 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 4680 1300 0 0 {name=l306 lab=sink_gate}
C {lab_pin.sym} 4720 1330 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 4720 1300 0 1 {name=l308 lab=vss}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=ibias}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=en}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vref}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=ib_h}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=ib_l}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=ib_split}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=ib_mix}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=ib_if}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vbias_h}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=vbias_l}
