* trim dac, 5-bit offset-binary pmos current steering
.subckt eupra_dac trim4 trim3 trim2 trim1 trim0 inj ref ib_dac vdd vss

* mirror input, 16 units in parallel for a 1:16 ratio to each unit
xdiode ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=16 ad=4.64 as=5.22 pd=36.6 ps=41.2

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

* bit 0, 1 unit
* lvt units of 1.25 uA, long for low gm (noise, mismatch), still leaving the bias sink 0.58 V at ss_cold
* lvt switches scaled with the current, so every tail sits near 0.82 V at ss_cold
xunit0_0 tail0 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinject0 inj bit0_n tail0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump0 vss bit0 tail0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1, 2 units
xunit1_0 tail1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit1_1 tail1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinject1 inj bit1_n tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump1 vss bit1 tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
xunit2_0 tail2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2_1 tail2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2_2 tail2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2_3 tail2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinject2 inj bit2_n tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump2 vss bit2 tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3, 8 units
xunit3_0 tail3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3_1 tail3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3_2 tail3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3_3 tail3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3_4 tail3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3_5 tail3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3_6 tail3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3_7 tail3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinject3 inj bit3_n tail3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump3 vss bit3 tail3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 4, 16 units
xunit4_0 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_1 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_2 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_3 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_4 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_5 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_6 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_7 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_8 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_9 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_10 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_11 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_12 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_13 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_14 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4_15 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinject4 inj bit4_n tail4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xdump4 vss bit4 tail4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* half-scale reference, 16 units
xref0 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref4 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref5 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref6 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref7 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref8 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref9 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref10 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref11 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref12 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref13 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref14 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref15 tail_ref ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* always on, a copy of the bit 4 switch so both inputs see the same tail voltage
xrefon ref vss tail_ref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* wire loads
cw_inj inj vss 20f
cw_ref ref vss 20f
cw_gate ib_dac vss 30f
cw_tail0 tail0 vss 4f
cw_tail1 tail1 vss 6f
cw_tail2 tail2 vss 10f
cw_tail3 tail3 vss 18f
cw_tail4 tail4 vss 34f
cw_tail_ref tail_ref vss 34f
.ends eupra_dac
