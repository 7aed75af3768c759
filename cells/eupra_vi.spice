* v-i converter, common-source pair with cascode
.subckt eupra_vi gp gn dp dn gct ib_vi vdd vss

* input pair, lvt for its gm at 1.6 ma a side
xm1 cp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=48 ad=34.8 as=36.2 pd=254 ps=264
xm2 cn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=48 ad=34.8 as=36.2 pd=254 ps=264

* cascode
xm3 dp casc cp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.6 pd=169 ps=180
xm4 dn casc cn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.6 pd=169 ps=180

* match shunt, 0.92 kohm across the gates
xr1 gp gn vss sky130_fd_pr__res_high_po w=2.85 l=6.8

* gate tuning, 50 ff
xc1 gp gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* load primary tuning, 0.27 pf across the drains
xc2 dp dn sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6

* replica stack, an eighth of the pair and of its cascode
* The cascodes share the replica cascode's gate, so the pair sits at the replica's vds and the ratio
* of 8 holds over the supply. The shift resistor holds the replica's gate 0.35 V above its drain,
* which keeps the stack low enough for its feed at 1.62 V and -40 C. The replica cascode carries
* three quarters of the replica's current, and its lower vgs offsets the cascodes' DIBL at their
* higher vds.
xm5 replica_drain gct vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm8 casc casc replica_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xr2 gct replica_drain vss sky130_fd_pr__res_high_po w=1 l=22

* stack feed, 29 and 9 units of ib_vi over 4
xm6 ib_vi ib_vi vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm7 casc ib_vi vdd vdd sky130_fd_pr__pfet_01v8 w=232 l=1 nf=29 ad=34.8 as=34.8 pd=248.7 ps=248.7
xm9 gct ib_vi vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=1 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9

* decoupling, 1.8 pf at the centre tap and 0.8 pf at the cascode gates
xc3 gct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 casc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends eupra_vi
