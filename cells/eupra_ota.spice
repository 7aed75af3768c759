* eupra ota, two-stage miller with an lvt pmos input pair
.subckt eupra_ota inp inn outp outn cmc ib_ota vdd vss

* bias
* 20 uA from the bias block
xdiode ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* cascode bias
xcasref nb ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcasn nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcassink pcas nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* leaves 0.19 V on the tail device and 0.2 V on its cascode at ss_cold
xcasdiode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, cascoded because the input common mode follows the outputs through r_f
* 0.8 mA
xtail tm ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=2 nf=80 ad=232 as=237.8 pd=1623.2 ps=1663.78
xtailcas tail pcas tm tm sky130_fd_pr__pfet_01v8_lvt w=3200 l=1 nf=160 ad=464 as=469.8 pd=3246.4 ps=3286.98

* input pair
* 640 um2 for matching and flicker noise
xinp x1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=92.8 as=95.7 pd=658.56 ps=679.14
* 640 um2 for matching and flicker noise
xinn x1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=92.8 as=95.7 pd=658.56 ps=679.14

* first-stage loads, mirrors of the cmfb output diode
* long for low flicker noise, vov 0.25 V
xloadp x1p cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* long for low flicker noise, vov 0.25 V
xloadn x1n cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* The input common mode follows the outputs through r_f, and the tail current follows the
* input common mode, which closes a positive loop around the first stage. These resistors
* return the output common mode to the first stage and keep that loop below unity gain.
xravgp outp avg vss sky130_fd_pr__res_high_po w=0.5 l=77
xravgn outn avg vss sky130_fd_pr__res_high_po w=0.5 l=77
xrx1p x1p avg vss sky130_fd_pr__res_high_po w=0.5 l=77
xrx1n x1n avg vss sky130_fd_pr__res_high_po w=0.5 l=77

* start-up, conducts only when the pair is off and its tail rises to vdd
xstartp vdd tail x1p vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xstartn vdd tail x1n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* output stage
* lvt, so the first stage sits low and the input pair keeps its vsd
xdrvp outp x1p vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.3 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* lvt, so the first stage sits low and the input pair keeps its vsd
xdrvn outn x1n vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.3 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* short for a small output capacitance, ratio to the l = 2 diode set by simulation
xsrcp outp ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=118 l=0.5 nf=24 ad=17.11 as=18.536 pd=124.96 ps=135.373
xsrcn outn ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=118 l=0.5 nf=24 ad=17.11 as=18.536 pd=124.96 ps=135.373

* miller compensation
xrzp x1p zp vss sky130_fd_pr__res_high_po w=1 l=1.5
xrzn x1n zn vss sky130_fd_pr__res_high_po w=1 l=1.5
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=30 l=40
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=30 l=40

* wire loads
cw_tm tm vss 60f
cw_tail tail vss 40f
cw_x1p x1p vss 30f
cw_x1n x1n vss 30f
cw_outp outp vss 40f
cw_outn outn vss 40f
cw_bias ib_ota vss 40f
.ends eupra_ota
