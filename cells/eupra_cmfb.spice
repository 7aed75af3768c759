* eupra cmfb, resistive sense and lvt pmos error pair
.subckt eupra_cmfb outp outn vcm cmc bias_p tail_sense tail_ref ref vdd vss

* tails, mirrors of the ota's bias reference so that its mismatch moves both alike
xtails tail_sense bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=3 ad=30.93 as=30.93 pd=214.5 ps=214.5
xtailr tail_ref bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=3 ad=30.93 as=30.93 pd=214.5 ps=214.5

* common-mode sense
xrsp1 outp sense_p vss sky130_fd_pr__res_high_po w=0.5 l=38.5
xrsp2 sense_p cm vss sky130_fd_pr__res_high_po w=0.5 l=38.5
xrsn1 outn sense_n vss sky130_fd_pr__res_high_po w=0.5 l=38.5
xrsn2 sense_n cm vss sky130_fd_pr__res_high_po w=0.5 l=38.5
xcsp outp cm sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcsn outn cm sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* error pair
* bulks on vdd, so the body effect lifts the sources and keeps the pair saturated when hot
xsense cmc cm tail_sense vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=4 ad=23.2 as=34.8 pd=161.16 ps=241.74
xref ref vcm tail_ref vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=4 ad=23.2 as=34.8 pd=161.16 ps=241.74
* degeneration sets the cm loop gain, and its bypass capacitor adds phase near the crossing
xrdeg tail_sense tail_ref vss sky130_fd_pr__res_high_po w=0.5 l=2.5
xcdeg tail_sense tail_ref sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* output diodes, each two fifths of a first-stage load, width trimmed by simulation for the
* systematic cm error
xdiodeout cmc cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=81.9 l=2 nf=3 ad=15.834 as=15.834 pd=110.36 ps=110.36
xdioderef ref ref vss vss sky130_fd_pr__nfet_01v8_lvt w=81.9 l=2 nf=3 ad=15.834 as=15.834 pd=110.36 ps=110.36
.ends eupra_cmfb
