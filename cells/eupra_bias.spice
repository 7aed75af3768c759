* eupra bias mirrors and common-mode reference
.subckt eupra_bias ibias vcm ib_vi ib_ota ib_cmfb ib_dac vdd vss

* input stack
* vgs under the nfet vt, so the stack needs no second bias
xcasc ibias ibias stack vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdiode stack ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5

* 20 uA sinks, 128 um2 a device: their mismatch sets the output common mode of the ota
xcascvi ib_vi ibias svi vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmirrorvi svi ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5
xcascota ib_ota ibias sota vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmirrorota sota ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5
xcasccmfb ib_cmfb ibias scmfb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmirrorcmfb scmfb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5
xcascdac ib_dac ibias sdac vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmirrordac sdac ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5

* vcm at vdd/4
xrtop3 vdd div3 vss sky130_fd_pr__res_high_po w=0.5 l=142
xrtop2 div3 div2 vss sky130_fd_pr__res_high_po w=0.5 l=142
xrtop1 div2 vcm vss sky130_fd_pr__res_high_po w=0.5 l=142
xrbottom vcm vss vss sky130_fd_pr__res_high_po w=0.5 l=142
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
cw_gate ibias vss 40f
cw_vcm vcm vss 20f
.ends eupra_bias
