* eupra ota, two-stage miller with an lvt pmos input pair
.subckt eupra_ota inp inn outp outn cmc ib_ota tail_drain tail first_p first_n vdd vss

* bias reference, shared with the cmfb tails and cascoded at the tail's current density
xdiode diode ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xdiodecas ib_ota pcas diode diode sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* cascode bias
xcasref nb ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcasn nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcassink pcas nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasdiode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* tail, cascoded because the input common mode follows the outputs through r_f
xtail tail_drain ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=14 ad=116 as=132.6 pd=804 ps=919
xtailcas tail pcas tail_drain tail_drain sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=14 ad=116 as=132.6 pd=804 ps=919

* input pair
* 1440 um2 a device, because the switching noise gain multiplies its offset with the lo running,
* and wide for a low source-gate voltage, which leaves the tail cascode its headroom at ss_cold
xinp first_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1440 l=1 nf=24 ad=208.8 as=226.2 pd=1446.96 ps=1567.54
xinn first_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1440 l=1 nf=24 ad=208.8 as=226.2 pd=1446.96 ps=1567.54

* first-stage loads, mirrors of the cmfb output diode
xloadp first_p cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=4 ad=29 as=43.5 pd=201.16 ps=301.74
xloadn first_n cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=4 ad=29 as=43.5 pd=201.16 ps=301.74

* The input common mode follows the outputs through r_f, and the tail current follows the
* input common mode, which closes a positive loop around the first stage. These resistors
* return the output common mode to the first stage and keep that loop below unity gain.
xravgp outp avg vss sky130_fd_pr__res_high_po w=0.5 l=38.5
xravgn outn avg vss sky130_fd_pr__res_high_po w=0.5 l=38.5
xrx1p first_p avg vss sky130_fd_pr__res_high_po w=0.5 l=38.5
xrx1n first_n avg vss sky130_fd_pr__res_high_po w=0.5 l=38.5

* start-up, conducts only when the pair is off and its tail rises to vdd
xstartp vdd tail first_p vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xstartn vdd tail first_n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output stage
* lvt drivers, so the first stage sits low and the input pair keeps its vsd
xdrvp outp first_p vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.3 nf=4 ad=29 as=43.5 pd=201.16 ps=301.74
xdrvn outn first_n vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.3 nf=4 ad=29 as=43.5 pd=201.16 ps=301.74
xsrcp outp ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=6 ad=21.75 as=29 pd=151.74 ps=202.32
xsrcn outn ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=6 ad=21.75 as=29 pd=151.74 ps=202.32

* miller compensation
xrzp first_p zp vss sky130_fd_pr__res_high_po w=1 l=0.8
xrzn first_n zn vss sky130_fd_pr__res_high_po w=1 l=0.8
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=30 l=48
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=30 l=48
.ends eupra_ota
