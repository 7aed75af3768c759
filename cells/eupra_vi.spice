* v-i converter, common-source pair with cascode
.subckt eupra_vi gp gn dp dn gct ib_vi vdd vss

* input pair, 1.4 ma a side, the current that keeps the gain near 29 db at tt
xm1 cp gp vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.2 pd=254 ps=264
xm2 cn gn vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.2 pd=254 ps=264

* cascode, gates at vdd, leaves 0.7 v across the pair at 1.62 v
xm3 dp vdd cp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.6 pd=169 ps=180
xm4 dn vdd cn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.6 pd=169 ps=180

* match shunt, 0.92 kohm across the gates
xr1 gp gn vss sky130_fd_pr__res_high_po w=2.85 l=6.8

* gate tuning, 50 ff
xc1 gp gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* load primary tuning, 0.27 pf across the drains
xc2 dp dn sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6

* gate bias replica, one finger of the pair at 25 ua
xm6 ib_vi ib_vi vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.3 ps=22.9
xm7 gct ib_vi vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=12.9 ps=15.5
xm5 gct gct vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* centre tap decoupling, 1.8 pf
xc3 gct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimates
cw1 gp vss 15f
cw2 gn vss 15f
cw3 dp vss 20f
cw4 dn vss 20f
cw5 cp vss 10f
cw6 cn vss 10f
.ends eupra_vi
