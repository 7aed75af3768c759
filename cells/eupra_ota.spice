* eupra ota, two-stage miller with an lvt pmos input pair
.subckt eupra_ota inp inn outp outn cmc ib_ota vdd vss

* bias, cascoded like the tail so that both see the same vsd
xdiode diode ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xdiodecas ib_ota pcas diode diode sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias
xcasref nb ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcasn nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcassink pcas nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasdiode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail, cascoded because the input common mode follows the outputs through r_f
xtail tm ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=32 ad=116 as=123.25 pd=809.28 ps=859.86
xtailcas tail pcas tm tm sky130_fd_pr__pfet_01v8_lvt w=800 l=0.5 nf=32 ad=116 as=123.25 pd=809.28 ps=859.86

* input pair
xinp x1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=26 ad=92.8 as=99.9385 pd=647.54 ps=697.3508
xinn x1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=26 ad=92.8 as=99.9385 pd=647.54 ps=697.3508

* first-stage loads, mirrors of the cmfb output diode
xloadp x1p cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9
xloadn x1n cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9

* The input common mode follows the outputs through r_f, and the tail current follows the
* input common mode, which closes a positive loop around the first stage. These resistors
* return the output common mode to the first stage and keep that loop below unity gain.
xravgp outp avg vss sky130_fd_pr__res_high_po w=0.5 l=38.5
xravgn outn avg vss sky130_fd_pr__res_high_po w=0.5 l=38.5
xrx1p x1p avg vss sky130_fd_pr__res_high_po w=0.5 l=38.5
xrx1n x1n avg vss sky130_fd_pr__res_high_po w=0.5 l=38.5

* start-up, conducts only when the pair is off and its tail rises to vdd
xstartp vdd tail x1p vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xstartn vdd tail x1n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output stage
* lvt drivers, so the first stage sits low and the input pair keeps its vsd
xdrvp outp x1p vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.3 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9
xdrvn outn x1n vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.3 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9
xsrcp outp ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=6 ad=21.75 as=29 pd=151.74 ps=202.32
xsrcn outn ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=6 ad=21.75 as=29 pd=151.74 ps=202.32

* miller compensation
xrzp x1p zp vss sky130_fd_pr__res_high_po w=1 l=1.5
xrzn x1n zn vss sky130_fd_pr__res_high_po w=1 l=1.5
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=30 l=40
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=30 l=40
.ends eupra_ota
