v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable and reference} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=en_n}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=vss}
T {enable complement, no static current} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -100 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -130 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 230 -100 0 0 {name=l10 lab=en}
C {lab_pin.sym} 270 -70 0 1 {name=l11 lab=nbias}
C {lab_pin.sym} 270 -100 0 1 {name=l12 lab=vss}
T {series switch cuts ib while disabled. Its source sits at the diode voltage, so it is an lvt device to keep ib within the bias cell's compliance at ss_cold} 310 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 50 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 20 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 230 50 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 270 80 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 270 50 0 1 {name=l16 lab=vss}
T {holds the mirror line off while disabled} 310 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 50 0 0 {name=M1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 20 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 530 50 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 570 80 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 570 50 0 1 {name=l20 lab=vss}
T {reference diode of two 10 uA units, long L for output resistance} 610 40 0 0 0.2 0.2 {}
T {first stage} 0 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 550 0 0 {name=M2 L=1 W=4 nf=1 mult=70 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 520 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 230 550 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 270 580 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 270 550 0 1 {name=l24 lab=vss}
T {tail of 700 uA, seventy reference units. The pair's current sets the input noise, 3.5 nV/rtHz at 1 MHz at tt} 310 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 420 0 0 {name=M3 L=0.35 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l25 lab=mirror}
C {lab_pin.sym} 80 420 0 0 {name=l26 lab=vminus}
C {lab_pin.sym} 120 450 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 120 420 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 420 0 0 {name=M4 L=0.35 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l29 lab=stage1}
C {lab_pin.sym} 380 420 0 0 {name=l30 lab=vref}
C {lab_pin.sym} 420 450 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 420 420 0 1 {name=l32 lab=vss}
T {lvt pair near gm/Id 19, 6.4 mS a side at tt. The short gate keeps 0.26 pF on vminus, and the pair leaves the tail 0.22 V at ss_cold} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=M5 L=0.35 W=12 nf=1 mult=31 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 80 300 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 120 330 0 1 {name=l35 lab=mirror}
C {lab_pin.sym} 120 300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M6 L=0.35 W=12 nf=1 mult=31 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=stage1}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=vdd}
T {load of 31 units of M7's own unit at M7's density at mid tuning, so stage1 rests where M7 carries the sink and the offset is not systematic} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 680 300 0 0 {name=l42 lab=en}
C {lab_pin.sym} 720 330 0 1 {name=l43 lab=stage1}
C {lab_pin.sym} 720 300 0 1 {name=l44 lab=vdd}
T {turns M7 off while disabled} 760 290 0 0 0.2 0.2 {}
T {second stage and compensation} 1000 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M7 L=0.35 W=12 nf=1 mult=52 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1080 300 0 0 {name=l46 lab=stage1}
C {lab_pin.sym} 1120 330 0 1 {name=l47 lab=vout}
C {lab_pin.sym} 1120 300 0 1 {name=l48 lab=vdd}
T {52 units of 12/0.35 keep 80 mV over vdsat at 1.7 V, slow and hot, with vtune_l at 1.50 V and r_fb's 80 uA on top of the sink. The short gate keeps stage1 near 1.1 pF} 1160 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 550 0 0 {name=M8 L=1 W=4 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l49 lab=vout}
C {lab_pin.sym} 1080 550 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 1120 580 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1120 550 0 1 {name=l52 lab=vss}
T {sink of 600 uA, sixty reference units, so M7 keeps 5 mS or more at either tuning end and the output pole stays well above the crossover into the bank (2.2 to 5.7 pF). 0.16 V vdsat at most for 0.30 V out} 1160 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 850 420 0 0 {name=R1 W=5.73 L=1.87 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 850 390 0 1 {name=l53 lab=stage1}
C {lab_pin.sym} 850 450 0 1 {name=l54 lab=comp}
C {lab_pin.sym} 830 420 0 0 {name=l55 lab=vss}
T {nulling resistor of about 180 ohm, just above 1/gm of M7 at ff_hot, so its zero stays far above the crossover at every corner} 890 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 550 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 850 520 0 1 {name=l56 lab=comp}
C {lab_pin.sym} 850 580 0 1 {name=l57 lab=vout}
T {miller capacitor of 11 pF sets a 36 MHz crossover with the 6.4 mS pair into the bank} 890 540 0 0 0.2 0.2 {}
T {inverting stage} 1500 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1550 350 0 0 {name=R2 W=2.85 L=69 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1550 320 0 1 {name=l58 lab=vin}
C {lab_pin.sym} 1550 380 0 1 {name=l59 lab=vminus}
C {lab_pin.sym} 1530 350 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 500 0 0 {name=R3 W=2.85 L=69 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1550 470 0 1 {name=l61 lab=vfb}
C {lab_pin.sym} 1550 530 0 1 {name=l62 lab=vminus}
C {lab_pin.sym} 1530 500 0 0 {name=l63 lab=vss}
T {r_in = r_fb = 8.0 kohm put 16.3 nV/rtHz on vtune_l at tt and 17.2 at ff_hot, inside the splitter's 23 nV/rtHz at 1 MHz. vtune then carries up to 83 uA at the tuning ends. Both end at vminus to match their heads, and the width is for ratio matching} 1590 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 500 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 470 0 1 {name=l71 lab=vminus}
C {lab_pin.sym} 1700 530 0 1 {name=l72 lab=vss}
T {0.21 pF with r_in and r_fb puts a feedback pole near 85 MHz on the zero of the bank's series resistance, which would otherwise lift the loop's phase at crossover without damping its step} 1590 560 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=ib}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=en}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=vin}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vref}
C {iopin.sym} -200 -180 0 0 {name=p7 lab=vout}
C {iopin.sym} -200 -160 0 0 {name=p8 lab=vfb}
