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
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mtail L=0.25 W=300 nf=150 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 620 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=vss}
T {150 x ref: 3.0 mA} 560 260 0 0 0.2 0.2 {}

T {input pair} -40 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Minp L=0.2 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=out_n}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=in_p}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Minn L=0.2 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l25 lab=out_p}
C {lab_pin.sym} 280 600 0 0 {name=l26 lab=in_n}
C {lab_pin.sym} 320 630 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 320 600 0 1 {name=l28 lab=vss}
T {L = 0.2 for output resistance, so the gain stays above 6 at tt} -40 660 0 0 0.2 0.2 {}

T {load and third pole} 560 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=Rp W=5.73 L=8.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 600 630 0 1 {name=l30 lab=out_p}
C {lab_pin.sym} 580 600 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=Rn W=5.73 L=8.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 800 630 0 1 {name=l33 lab=out_n}
C {lab_pin.sym} 780 600 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=Cout model=cap_mim_m3_1 W=7.1 L=7.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l35 lab=out_p}
C {lab_pin.sym} 1000 630 0 1 {name=l36 lab=out_n}
T {530 ohm, the drawn outputs and the divider gates put the third pole near 1.26 GHz} 560 680 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=Cnp model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l41 lab=in_p}
C {lab_pin.sym} 1200 630 0 1 {name=l42 lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=Cnn model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l43 lab=in_n}
C {lab_pin.sym} 1400 630 0 1 {name=l44 lab=out_n}
T {cross-coupled caps cancel the pair's gate-drain overlap and its drawn finger coupling, which would otherwise load the ladder with about 190 fF of miller capacitance} 1160 720 0 0 0.2 0.2 {}

C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=in_p}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=in_n}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=out_p}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=out_n}
