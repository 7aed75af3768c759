* eupra cmfb, resistive sense and lvt pmos error pair
.subckt eupra_cmfb outp outn vcm cmc ib_cmfb vdd vss

* bias
* 20 uA from the bias block
xdiode ib_cmfb ib_cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 80 uA a side
xtails tails ib_cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
xtailr tailr ib_cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9

* common-mode sense
xrsp outp cm vss sky130_fd_pr__res_high_po w=0.5 l=77
xrsn outn cm vss sky130_fd_pr__res_high_po w=0.5 l=77
xcsp outp cm sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcsn outn cm sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* error pair
xsense cmc cm tails tails sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xref ref vcm tailr tailr sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* degeneration sets the cm loop gain, and its bypass capacitor adds phase near the crossing
xrdeg tails tailr vss sky130_fd_pr__res_high_po w=0.5 l=7.5
xcdeg tails tailr sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* a fifth of a first-stage load, widened from 16 to null the systematic cm error
xdiodeout cmc cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=16.28 l=2 nf=2 ad=2.361 as=4.721 pd=16.86 ps=33.72
xdioderef ref ref vss vss sky130_fd_pr__nfet_01v8_lvt w=16.28 l=2 nf=2 ad=2.361 as=4.721 pd=16.86 ps=33.72

* wire loads
cw_cm cm vss 20f
cw_cmc cmc vss 60f
cw_tails tails vss 10f
cw_tailr tailr vss 10f
.ends eupra_cmfb
