* trim dac, 5-bit offset-binary pmos current steering
.subckt eupra_dac trim4 trim3 trim2 trim1 trim0 inj ref ib_dac vdd vss

* mirror input, four wide units for a 1:4 ratio to each wide unit
xdiode ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=5.8 as=8.7 pd=33.16 ps=49.74

* pin buffers, minimum inverters since the pins only see gates
xinvn0 bit0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp0 bit0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufn0 bit0 bit0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufp0 bit0 bit0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn1 bit1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp1 bit1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufn1 bit1 bit1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufp1 bit1 bit1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn2 bit2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp2 bit2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufn2 bit2 bit2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufp2 bit2 bit2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn3 bit3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp3 bit3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufn3 bit3 bit3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufp3 bit3 bit3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn4 bit4_n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp4 bit4_n trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufn4 bit4 bit4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufp4 bit4 bit4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bit 0, two narrow half units
* units are long for low gm and lvt to leave the bias sink its headroom at ss_cold
* the upper bits take units four times wider, which keep the array to few fingers and match the
* mirror input's own units
* switches scale with their current, so every tail sits at the same voltage
xunit0_0 tail0 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit0_1 tail0 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinject0 inj bit0_n tail0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump0 vss bit0 tail0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1, two narrow units
xunit1_0 tail1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit1_1 tail1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinject1 inj bit1_n tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump1 vss bit1 tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, two half units
xunit2_0 tail2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit2_1 tail2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinject2 inj bit2_n tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump2 vss bit2 tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3, two wide units
xunit3_0 tail3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit3_1 tail3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinject3 inj bit3_n tail3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump3 vss bit3 tail3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 4, four wide units
xunit4_0 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit4_1 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit4_2 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit4_3 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinject4 inj bit4_n tail4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xdump4 vss bit4 tail4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* half-scale reference, four wide units
xref0 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref1 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref2 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref3 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* always on, a copy of the bit 4 switch so both inputs see the same tail voltage
xrefon ref vss tail_ref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
.ends eupra_dac
