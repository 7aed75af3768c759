* lo buffer, two tapered chains driving the switch gates
.subckt eupra_lobuf lo_p lo_n lop lon vdd vss

* input gates, each phase held off while the inputs are equal
xgatep1n gated_p lo_p stack_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgatep2n stack_p enable vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgatep1p gated_p lo_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgatep2p gated_p enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgaten1n gated_n lo_n stack_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgaten2n stack_n enable vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgaten1p gated_n lo_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgaten2p gated_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage
* Keep the ratio of its pull-up to its pull-down when resizing any stage, because it sets where lop
* and lon cross: a crossing at the switch threshold lowers Z_bb and the noise figure fails at ss_hot,
* while one far below it leaves dead time that costs gain at ss_cold.
xmiddlepn middle_p gated_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmiddlepp middle_p gated_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmiddlenn middle_n gated_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmiddlenp middle_n gated_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* weak cross-coupling keeps the phases complementary
xcrosspn middle_p middle_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcrosspp middle_p middle_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossnn middle_n middle_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcrossnp middle_n middle_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drivers of the output stages
xdrivepn drive_p middle_p vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=3 ad=2.71 as=2.71 pd=19.8 ps=19.8
xdrivepp drive_p middle_p vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.78 pd=23.2 ps=34.7
xdrivenn drive_n middle_n vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=3 ad=2.71 as=2.71 pd=19.8 ps=19.8
xdrivenp drive_n middle_n vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.78 pd=23.2 ps=34.7

* output stages
xoutputpn lop drive_p vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
xoutputpp lop drive_p vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=18 ad=13 as=14.5 pd=95.2 ps=106
xoutputnn lon drive_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
xoutputnp lon drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=18 ad=13 as=14.5 pd=95.2 ps=106

* equal inputs detector, unequal is low while lo_p and lo_n are equal
xe1n both_low lo_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe2n both_low lo_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe1p e1 lo_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2p both_low lo_n e1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1n not_high lo_p f1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf2n f1 lo_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf1p not_high lo_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xf2p not_high lo_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1n both_high not_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1p both_high not_high vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n unequal both_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg2n unequal both_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg1p g1 both_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p unequal both_high g1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the filter ignores the short overlaps at each lo edge, tau about 10 ns
xr1 unequal filtered vss sky130_fd_pr__res_high_po w=0.35 l=21
xc1 filtered vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xt1n equal filtered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1p equal filtered vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2n enable equal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p enable equal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw1 gated_p vss 2f
cw2 gated_n vss 2f
cw3 middle_p vss 3f
cw4 middle_n vss 3f
cw5 drive_p vss 8f
cw6 drive_n vss 8f
cw7 enable vss 5f
.ends eupra_lobuf
