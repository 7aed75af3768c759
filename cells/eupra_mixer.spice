* passive mixer quad with its coupling capacitors
.subckt eupra_mixer sp sn lop lon bbp bbn vss

* coupling, 0.5 pf resonates the t2 secondary leakage at the lo
xc1 sp xp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc2 sn xn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* switches, 21 ohm at ss_cold with the channel at 0.48 v
xm1 xp lop bbp vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13 as=14.5 pd=95.2 ps=106
xm2 xn lop bbn vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13 as=14.5 pd=95.2 ps=106
xm3 xp lon bbn vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13 as=14.5 pd=95.2 ps=106
xm4 xn lon bbp vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13 as=14.5 pd=95.2 ps=106

* wire estimates
cw1 xp vss 20f
cw2 xn vss 20f
cw3 lop vss 25f
cw4 lon vss 25f
cw5 bbp vss 15f
cw6 bbn vss 15f
.ends eupra_mixer
