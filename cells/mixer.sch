v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=disable}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=disable}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}

T {tail mirror} 260 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mref L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 320 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Moff L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l13 lab=ib}
C {lab_pin.sym} 280 400 0 0 {name=l14 lab=disable}
C {lab_pin.sym} 320 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mtail L=0.25 W=280 nf=140 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 620 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=vss}
T {140 x ref gives 2.5 mA at its 0.2 V drain, wide for vdsat under 0.14 V} 560 260 0 0 0.2 0.2 {}

T {rf gate bias} 860 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mmir L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l21 lab=pmirror}
C {lab_pin.sym} 880 200 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 920 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=pmirror}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=pmirror}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=pmirror}
C {lab_pin.sym} 1220 30 0 1 {name=l31 lab=rf_bias}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mrep L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l33 lab=rf_bias}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=rf_bias}
C {lab_pin.sym} 1220 230 0 1 {name=l35 lab=replica}
C {lab_pin.sym} 1220 200 0 1 {name=l36 lab=vss}
T {rf device replica near its current density} 1160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=Rrep W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 1 {name=l37 lab=replica}
C {lab_pin.sym} 1500 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l39 lab=vss}
T {10 k at 20 uA holds the rf pair sources near 0.2 V} 1460 260 0 0 0.2 0.2 {}

T {rf pair} -40 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mrfp L=0.15 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l40 lab=source_p}
C {lab_pin.sym} -20 600 0 0 {name=l41 lab=gate_p}
C {lab_pin.sym} 20 630 0 1 {name=l42 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Mrfn L=0.15 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l44 lab=source_n}
C {lab_pin.sym} 280 600 0 0 {name=l45 lab=gate_n}
C {lab_pin.sym} 320 630 0 1 {name=l46 lab=tail}
C {lab_pin.sym} 320 600 0 1 {name=l47 lab=vss}
T {7.2 um2 each for offset, gm/id near 9} -40 660 0 0 0.2 0.2 {}

T {rf attenuator} 560 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=Ccp model=cap_mim_m3_1 W=4.1 L=4.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l48 lab=rf_p}
C {lab_pin.sym} 600 630 0 1 {name=l49 lab=gate_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=Cshp model=cap_mim_m3_1 W=5.9 L=5.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l50 lab=gate_p}
C {lab_pin.sym} 800 630 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=Rgp W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 570 0 1 {name=l52 lab=rf_bias}
C {lab_pin.sym} 1000 630 0 1 {name=l53 lab=gate_p}
C {lab_pin.sym} 980 600 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=Ccn model=cap_mim_m3_1 W=4.1 L=4.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l55 lab=rf_n}
C {lab_pin.sym} 1200 630 0 1 {name=l56 lab=gate_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=Cshn model=cap_mim_m3_1 W=5.9 L=5.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l57 lab=gate_n}
C {lab_pin.sym} 1400 630 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=Rgn W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 1 {name=l59 lab=rf_bias}
C {lab_pin.sym} 1600 630 0 1 {name=l60 lab=gate_n}
C {lab_pin.sym} 1580 600 0 0 {name=l61 lab=vss}
T {about a fifth of the tank swing reaches the gates, so the pair stays near-linear} 560 680 0 0 0.2 0.2 {}

T {switching quad} -40 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mq1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l62 lab=drain_p}
C {lab_pin.sym} -20 1000 0 0 {name=l63 lab=lo_p}
C {lab_pin.sym} 20 1030 0 1 {name=l64 lab=source_p}
C {lab_pin.sym} 20 1000 0 1 {name=l65 lab=source_p}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=Mq2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l66 lab=drain_n}
C {lab_pin.sym} 280 1000 0 0 {name=l67 lab=lo_n}
C {lab_pin.sym} 320 1030 0 1 {name=l68 lab=source_p}
C {lab_pin.sym} 320 1000 0 1 {name=l69 lab=source_p}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=Mq3 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l70 lab=drain_n}
C {lab_pin.sym} 580 1000 0 0 {name=l71 lab=lo_p}
C {lab_pin.sym} 620 1030 0 1 {name=l72 lab=source_n}
C {lab_pin.sym} 620 1000 0 1 {name=l73 lab=source_n}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=Mq4 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l74 lab=drain_p}
C {lab_pin.sym} 880 1000 0 0 {name=l75 lab=lo_n}
C {lab_pin.sym} 920 1030 0 1 {name=l76 lab=source_n}
C {lab_pin.sym} 920 1000 0 1 {name=l77 lab=source_n}
T {each quad pair sits in its own p-well on deep n-well, body tied to its sources, because the lo gates swing about 0.5 V above vdd} -40 1070 0 0 0.2 0.2 {}
T {small gates keep the lo load near 50 fF a side} -40 1100 0 0 0.2 0.2 {}

T {rc ladder load} -40 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=R1p W=5.73 L=2.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 0 1430 0 1 {name=l79 lab=drain_p}
C {lab_pin.sym} -20 1400 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=R1n W=5.73 L=2.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 200 1430 0 1 {name=l82 lab=drain_n}
C {lab_pin.sym} 180 1400 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=Cd1 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 1 {name=l84 lab=drain_p}
C {lab_pin.sym} 400 1430 0 1 {name=l85 lab=drain_n}
C {sky130_fd_pr/res_high_po.sym} 600 1400 0 0 {name=R2p W=1 L=1.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1370 0 1 {name=l86 lab=drain_p}
C {lab_pin.sym} 600 1430 0 1 {name=l87 lab=out_p}
C {lab_pin.sym} 580 1400 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1400 0 0 {name=R2n W=1 L=1.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1370 0 1 {name=l89 lab=drain_n}
C {lab_pin.sym} 800 1430 0 1 {name=l90 lab=out_n}
C {lab_pin.sym} 780 1400 0 0 {name=l91 lab=vss}
T {200 ohm keeps the drop under 0.3 V at ss_cold} -40 1460 0 0 0.2 0.2 {}
T {ladder caps sit across the pair, so common-mode lo products pass to the buffer, which rejects them} -40 1490 0 0 0.2 0.2 {}


C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=lo_p}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=lo_n}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=rf_p}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=rf_n}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=out_p}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=out_n}
