v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos mirror: 10 x 1/1 units, 20 uA per block at 0.26 V vdsat} -60 -120 0 0 0.2 0.2 {}
T {turns every pmos output off while en is low} -420 -80 0 0 0.2 0.2 {}
T {one reference branch per block} 180 60 0 0 0.2 0.2 {}
T {tap feeds: 2 uA each. the taps then take about 20 us to charge the 20 pF gate network after en, which sets the wait before the vco enables} 1160 -120 0 0 0.2 0.2 {}
T {replicas: 4 x 5/0.35, the bank unit, at 0.5 uA per unit, where the overdrive drift offsets the divider drift over corners} 1100 240 0 0 0.2 0.2 {}
T {sinks take the replica current back out of the divider, so only the mirror error reaches it} 1100 800 0 0 0.2 0.2 {}
T {divider on vref: about 5 uA, holds the replica sources at 0.62 and 0.50 of vref} 1650 120 0 0 0.2 0.2 {}
T {tap decoupling} 1860 120 0 0 0.2 0.2 {}
T {estimated wire loads} 2060 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pgate}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -320 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} -280 30 0 1 {name=l7 lab=pgate}
C {lab_pin.sym} -280 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 L=1 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=ib_h}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 L=1 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=ib_l}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=1 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=ib_split}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M6 L=1 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=ib_mix}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7 L=1 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=ib_if}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 1220 30 0 1 {name=l31 lab=vbias_h}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M9 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l34 lab=pgate}
C {lab_pin.sym} 1420 30 0 1 {name=l35 lab=vbias_l}
C {lab_pin.sym} 1420 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M10 L=1 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=ibias}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 20 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M11 L=1 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {lab_pin.sym} 1220 270 0 1 {name=l49 lab=vbias_h}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=vbias_h}
C {lab_pin.sym} 1220 330 0 1 {name=l51 lab=source_h}
C {lab_pin.sym} 1220 300 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M14 L=0.35 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l53 lab=vbias_l}
C {lab_pin.sym} 1380 300 0 0 {name=l54 lab=vbias_l}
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M17 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l65 lab=sink_h}
C {lab_pin.sym} 1180 700 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 1220 730 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M18 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l69 lab=sink_l}
C {lab_pin.sym} 1380 700 0 0 {name=l70 lab=ibias}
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
C {capa.sym} 2100 200 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 170 0 0 {name=l86 lab=vbias_h}
C {lab_pin.sym} 2100 230 0 0 {name=l87 lab=vss}
C {capa.sym} 2100 400 0 0 {name=C4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 370 0 0 {name=l88 lab=vbias_l}
C {lab_pin.sym} 2100 430 0 0 {name=l89 lab=vss}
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
