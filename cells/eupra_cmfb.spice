* eupra cmfb, resistive sense and lvt pmos error pair
.subckt eupra_cmfb outp outn vcm cmc ib_cmfb vdd vss

* bias
xdiode ib_cmfb ib_cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xtails tails ib_cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
xtailr tailr ib_cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9

* common-mode sense
xrsp outp cm vss sky130_fd_pr__res_high_po w=0.5 l=77
xrsn outn cm vss sky130_fd_pr__res_high_po w=0.5 l=77
xcsp outp cm sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcsn outn cm sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* error pair
* bulks on vdd, so the body effect lifts the sources and keeps the pair saturated when hot
xsense cmc cm tails vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
xref ref vcm tailr vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
* degeneration sets the cm loop gain, and its bypass capacitor adds phase near the crossing
xrdeg tails tailr vss sky130_fd_pr__res_high_po w=0.5 l=7.5
xcdeg tails tailr sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* about a fifth of a first-stage load, its width trimmed by simulation for the systematic cm error
xdiodeout cmc cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=41.9 l=2 nf=2 ad=6.0755 as=12.151 pd=42.48 ps=84.96
xdioderef ref ref vss vss sky130_fd_pr__nfet_01v8_lvt w=41.9 l=2 nf=2 ad=6.0755 as=12.151 pd=42.48 ps=84.96
.ends eupra_cmfb
