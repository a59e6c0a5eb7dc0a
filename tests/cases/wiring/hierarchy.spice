* a small hierarchical extraction in Magic's form, written for the wiring tests

.subckt cell_a vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.15
.ends

.subckt lorband_core vdd vss in out link
+ extra
Xxa vdd vss in link cell_a
Xxb vdd vss link out cell_a
C0 link vss 2.5f
C1 in link 0.5f
C2 link xa/inner 1.25f
C3 xa/inner xb/inner 0.75f
C4 vss vdd 3f
C5 link vss 1.5f
.ends
