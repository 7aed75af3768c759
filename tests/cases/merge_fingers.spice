* cell, extracted by Magic
.subckt cell a b out vdd vss
X0 out a vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.3 ps=2.3 w=2 l=0.15
Cw0 out vss 1.5e-15
X1 vss a out vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.4 as=0.6 ps=4.6 w=2 l=0.15
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.2k ps=0 w=2 l=0.15
X3 out a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3
+ as=0.58 ps=4.58 w=2 l=0.15
X4 out b vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
X5 out vdd sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 a out vss sky130_fd_pr__res_high_po w=0.5 l=20
Cw1 a b
+ 2.25e-16
X7 vdd b out vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
X8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=4 l=0.35
.ends cell
