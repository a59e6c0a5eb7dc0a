v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross pair: 48/0.15 in 8 fingers, gm/Id near 11 at 0.87 mA each, so the small-signal start-up gain at the bottom of the band (2.35 GHz) is 2.4 to 2.8 over the locked corners and about 2.2 at the lowest crossing (ff, 1.7 V, 105 C), where the 2/0.5 tail units give about 4 % less current than the former 1/0.25 units} -60 60 0 0 0.2 0.2 {}
T {pair body on its own sources in an isolated p-well: with the body on vss the drain would see vdd plus the swing, 2.3 V, to the body} -60 90 0 0 0.2 0.2 {}
T {enable switch: 24/0.15 drops about 0.32 V at the 1.73 mA tail and leaves the tail 0.69 V of drain (tt)} 200 220 0 0 0.2 0.2 {}
T {tail 84 x 2/0.5 on the 16-unit reference: 1.73 mA at tt. 84 units hold the device stress near 1.88 V nominal at the worst crossing (fs, 1.9 V, -40 C), which leaves three sigma of mismatch under 1.95 V} 200 420 0 0 0.2 0.2 {}
T {holds the tail drain at ground while disabled so the tail keeps its channel. minimum size, as it carries no current} 450 420 0 0 0.2 0.2 {}
T {enable inverter: minimum size, it drives the grounding device gate alone} 650 380 0 0 0.2 0.2 {}
T {bank: 113 x 5/0.35 per side, Cmax/Cmin of 3 at L = 0.35. the drawn gate wiring adds about 50 fF to sd a side, which the extra units make up in tuning range} -420 -420 0 0 0.2 0.2 {}
T {coupling: 6.7 pF, 4.4 x the largest varactor capacitance} -660 -220 0 0 0.2 0.2 {}
T {gate bias: 5.2 kohm, so the bias network takes under 10 % of the tank's parallel resistance} -900 -220 0 0 0.2 0.2 {}
T {its thermal noise falls mostly between the two gates, where it cancels, and adds about 1 nV/rtHz to their common mode at 1 MHz} -900 -180 0 0 0.2 0.2 {}
T {vctl filter: about 0.5 kohm into the bank node, 0.8 pF to ground} 100 -700 0 0 0.2 0.2 {}
T {fixed tank capacitance, 0.1 pF differential, trimmed against the extracted cell} 100 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tank_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=src}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=src}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=tank_n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=tank_p}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=src}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=src}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=M3 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l9 lab=src}
C {lab_pin.sym} 130 200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 170 230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 170 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 400 0 0 {name=M4 L=0.5 W=2 nf=1 mult=84 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 370 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 130 400 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 170 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 170 400 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 400 0 0 {name=M5 L=0.5 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 370 0 1 {name=l17 lab=ib}
C {lab_pin.sym} -170 400 0 0 {name=l18 lab=ib}
C {lab_pin.sym} -130 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -130 400 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 420 430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 150 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 120 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 630 150 0 0 {name=l26 lab=en}
C {lab_pin.sym} 670 180 0 1 {name=l27 lab=en_b}
C {lab_pin.sym} 670 150 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 650 300 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 270 0 1 {name=l29 lab=en_b}
C {lab_pin.sym} 630 300 0 0 {name=l30 lab=en}
C {lab_pin.sym} 670 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 670 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=M9 L=0.35 W=5 nf=1 mult=113 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l33 lab=sd}
C {lab_pin.sym} -420 -300 0 0 {name=l34 lab=gate_p}
C {lab_pin.sym} -380 -270 0 1 {name=l35 lab=sd}
C {lab_pin.sym} -380 -300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M10 L=0.35 W=5 nf=1 mult=113 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l37 lab=sd}
C {lab_pin.sym} 680 -300 0 0 {name=l38 lab=gate_n}
C {lab_pin.sym} 720 -270 0 1 {name=l39 lab=sd}
C {lab_pin.sym} 720 -300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -300 0 0 {name=C1 model=cap_mim_m3_1 W=29 L=29 MF=4 spiceprefix=X}
C {lab_pin.sym} -600 -330 0 0 {name=l41 lab=tank_p}
C {lab_pin.sym} -600 -270 0 0 {name=l42 lab=gate_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=C2 model=cap_mim_m3_1 W=29 L=29 MF=4 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l43 lab=tank_n}
C {lab_pin.sym} 900 -270 0 0 {name=l44 lab=gate_n}
C {sky130_fd_pr/res_high_po.sym} -800 -300 0 0 {name=R1 W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -800 -330 0 0 {name=l45 lab=vbias}
C {lab_pin.sym} -800 -270 0 0 {name=l46 lab=gate_p}
C {lab_pin.sym} -820 -300 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -300 0 0 {name=R2 W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -330 0 0 {name=l48 lab=vbias}
C {lab_pin.sym} 1100 -270 0 0 {name=l49 lab=gate_n}
C {lab_pin.sym} 1080 -300 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 -600 0 0 {name=R3 W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -630 0 0 {name=l51 lab=vctl}
C {lab_pin.sym} 150 -570 0 0 {name=l52 lab=sd}
C {lab_pin.sym} 130 -600 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 0 {name=l54 lab=sd}
C {lab_pin.sym} 400 -570 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -300 0 0 {name=C4 model=cap_mim_m3_1 W=6.7 L=6.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 -330 0 0 {name=l56 lab=tank_p}
C {lab_pin.sym} 150 -270 0 0 {name=l57 lab=tank_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 400 0 0 {name=C9 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 370 0 0 {name=l90 lab=ib}
C {lab_pin.sym} -400 430 0 0 {name=l91 lab=vss}
T {ib line decoupling, 3.2 pF, about three times the gate capacitance of the mirror, so the tail current is back within 10 % about 1.5 ns after enable} -560 470 0 0 0.2 0.2 {}
T {reference: 16 x 2/0.5 fed 320 uA, the tail unit at the tail current density. at the overdrive of 1/0.25 units the 0.5 um gate has four times the area, so reference and tail leave 1.2 % sigma in the tail current where 1/0.25 units left 3.2 %} -560 300 0 0 0.2 0.2 {}
C {iopin.sym} -1200 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -780 0 0 {name=p2 lab=vss}
C {iopin.sym} -1200 -760 0 0 {name=p3 lab=ib}
C {iopin.sym} -1200 -740 0 0 {name=p4 lab=en}
C {iopin.sym} -1200 -720 0 0 {name=p5 lab=vctl}
C {iopin.sym} -1200 -700 0 0 {name=p6 lab=vbias}
C {iopin.sym} -1200 -680 0 0 {name=p7 lab=tank_p}
C {iopin.sym} -1200 -660 0 0 {name=p8 lab=tank_n}
