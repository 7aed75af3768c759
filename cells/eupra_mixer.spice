* passive mixer quad with its coupling capacitors
.subckt eupra_mixer sp sn lop lon mix_p mix_n bbp bbn vss

* coupling, 0.5 pf resonates the t2 secondary leakage at the lo
xc1 sp mix_p sky130_fd_pr__cap_mim_m3_1 w=30 l=8.22
xc2 sn mix_n sky130_fd_pr__cap_mim_m3_1 w=30 l=8.22

* switches
xm1 mix_p lop bbp vss sky130_fd_pr__nfet_01v8 w=104 l=0.15 nf=16 ad=15.08 as=16.97 pd=108.6 ps=122.2
xm2 mix_n lop bbn vss sky130_fd_pr__nfet_01v8 w=104 l=0.15 nf=16 ad=15.08 as=16.97 pd=108.6 ps=122.2
xm3 mix_p lon bbn vss sky130_fd_pr__nfet_01v8 w=104 l=0.15 nf=16 ad=15.08 as=16.97 pd=108.6 ps=122.2
xm4 mix_n lon bbp vss sky130_fd_pr__nfet_01v8 w=104 l=0.15 nf=16 ad=15.08 as=16.97 pd=108.6 ps=122.2

.ends eupra_mixer
