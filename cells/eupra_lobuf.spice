* lo buffer, two tapered chains driving the switch gates
.subckt eupra_lobuf lo_p lo_n lop lon vdd vss

* input inverters, light load on the 100 ohm lo feed
xi1n pb1 lo_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1p pb1 lo_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xj1n nb1 lo_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj1p nb1 lo_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gating, each phase is held off while eq is high
xo1n lop1 pb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2n lop1 eq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1p t1 eq vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=3 ad=1.55 as=4.64 pd=11.2 ps=33.7
xo2p lop1 pb1 t1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=3 ad=1.55 as=4.64 pd=11.2 ps=33.7
xp1n lon1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2n lon1 eq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1p t2 eq vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=3 ad=1.55 as=4.64 pd=11.2 ps=33.7
xp2p lon1 nb1 t2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=3 ad=1.55 as=4.64 pd=11.2 ps=33.7

* second stage, taper of about 3
xi2n lopb lop1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xi2p lopb lop1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=5 ad=3.48 as=6.96 pd=25.2 ps=50.3
xj2n lonb lon1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xj2p lonb lon1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=5 ad=3.48 as=6.96 pd=25.2 ps=50.3

* weak cross-coupling keeps the phases complementary
xk1n lonb lopb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1p lonb lopb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2n lopb lonb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2p lopb lonb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, 57 ps edges into the switch gates at ss_cold
* the pull-up is made 2.8 times the pull-down to lift the crossing near the switch threshold
xi3n lop lopb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=6 ad=4.64 as=6.19 pd=33.7 ps=45
xi3p lop lopb vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=15 ad=12.2 as=15.7 pd=88.1 ps=113
xj3n lon lonb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=6 ad=4.64 as=6.19 pd=33.7 ps=45
xj3p lon lonb vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=15 ad=12.2 as=15.7 pd=88.1 ps=113

* equal inputs detector, eqr is low while lo_p and lo_n are equal
xe1n both_low lo_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe2n both_low lo_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe1p e1 lo_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2p both_low lo_n e1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1n both_high pb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xf2n both_high nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xf1p f1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2p both_high nb1 f1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n eqr both_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg2n eqr both_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg1p g1 both_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p eqr both_high g1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the filter ignores the short overlaps at each lo edge, tau about 10 ns
xr1 eqr eqf vss sky130_fd_pr__res_high_po w=0.35 l=21
xc1 eqf vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xh1n eq eqf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh1p eq eqf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw1 lop1 vss 3f
cw2 lon1 vss 3f
cw3 lopb vss 8f
cw4 lonb vss 8f
.ends eupra_lobuf
