* eupra bias mirrors and common-mode reference
.subckt eupra_bias ibias vcm ib_vi ib_ota ib_dac vdd vss

* input stack
* the reference current drops across xrshift, which holds the cascode gates above the mirror gates
xrshift ibias gate vss sky130_fd_pr__res_high_po w=0.5 l=9.4
xcasc gate ibias stack vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xdiode stack gate vss vss sky130_fd_pr__nfet_01v8 w=96 l=6 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74

* sinks
xcascvi ib_vi ibias svi vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmirrorvi svi gate vss vss sky130_fd_pr__nfet_01v8 w=96 l=6 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74
* the ota's reference also sets the cmfb tails, so it takes twice the unit current
xcascota ib_ota ibias sota vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xmirrorota sota gate vss vss sky130_fd_pr__nfet_01v8 w=192 l=6 nf=8 ad=27.84 as=34.8 pd=194.32 ps=242.9
xcascdac ib_dac ibias sdac vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmirrordac sdac gate vss vss sky130_fd_pr__nfet_01v8 w=96 l=6 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74
xcascvcm source_vcm ibias svcm vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmirrorvcm svcm gate vss vss sky130_fd_pr__nfet_01v8 w=96 l=6 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74

* common-mode reference
* vcm is two thirteenths of vdd plus a share of ibias through the divider. The resistors run high
* at ss_hot_rc, where the supply is low, and low at ff_cold, where it is high, so the terms cancel.
xsourcediode source_vcm source_vcm vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74
xsourcevcm vcm source_vcm vdd vdd sky130_fd_pr__pfet_01v8 w=24.84 l=4 nf=2 ad=3.6018 as=7.2036 pd=25.42 ps=50.84
xrtop11 vdd div10 vss sky130_fd_pr__res_high_po w=0.5 l=29.5
xrtop10 div10 div9 vss sky130_fd_pr__res_high_po w=0.5 l=29.5
xrtop9 div9 div8 vss sky130_fd_pr__res_high_po w=0.5 l=29.5
xrtop8 div8 div7 vss sky130_fd_pr__res_high_po w=0.5 l=29.5
xrtop7 div7 div6 vss sky130_fd_pr__res_high_po w=0.5 l=29.5
xrtop6 div6 div5 vss sky130_fd_pr__res_high_po w=0.5 l=29.5
xrtop5 div5 div4 vss sky130_fd_pr__res_high_po w=0.5 l=29.5
xrtop4 div4 div3 vss sky130_fd_pr__res_high_po w=0.5 l=29.5
xrtop3 div3 div2 vss sky130_fd_pr__res_high_po w=0.5 l=29.5
xrtop2 div2 div1 vss sky130_fd_pr__res_high_po w=0.5 l=29.5
xrtop1 div1 vcm vss sky130_fd_pr__res_high_po w=0.5 l=29.5
xrbottom2 vcm bottom vss sky130_fd_pr__res_high_po w=0.5 l=29.5
xrbottom1 bottom vss vss sky130_fd_pr__res_high_po w=0.5 l=29.5
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
cw_gate gate vss 40f
cw_vcm vcm vss 20f
.ends eupra_bias
