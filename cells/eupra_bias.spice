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
* vcm is half the gate voltage of an nfet diode run at its zero-temperature-coefficient
* current, so it does not follow the supply, and the resistors set only a ratio
xsourcediode source_vcm source_vcm vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74
xsourcevcm diode_vcm source_vcm vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74
* length set for zero tc at the 18 uA that the divider leaves
xdiodevcm diode_vcm diode_vcm vss vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrtop4 diode_vcm top3 vss sky130_fd_pr__res_high_po w=0.5 l=59
xrtop3 top3 top2 vss sky130_fd_pr__res_high_po w=0.5 l=59
xrtop2 top2 top1 vss sky130_fd_pr__res_high_po w=0.5 l=59
xrtop1 top1 vcm vss sky130_fd_pr__res_high_po w=0.5 l=59
xrbottom4 vcm bottom3 vss sky130_fd_pr__res_high_po w=0.5 l=59
xrbottom3 bottom3 bottom2 vss sky130_fd_pr__res_high_po w=0.5 l=59
xrbottom2 bottom2 bottom1 vss sky130_fd_pr__res_high_po w=0.5 l=59
xrbottom1 bottom1 vss vss sky130_fd_pr__res_high_po w=0.5 l=59
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
cw_gate gate vss 40f
cw_vcm vcm vss 20f
.ends eupra_bias
