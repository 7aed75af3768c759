* eupra tia feedback and input shunts
.subckt eupra_tiafb inp inn outp outn vss

* feedback
xrfp1 outp inn vss sky130_fd_pr__res_high_po w=1 l=6.3
xrfp2 outp inn vss sky130_fd_pr__res_high_po w=1 l=6.3
xrfn1 outn inp vss sky130_fd_pr__res_high_po w=1 l=6.3
xrfn2 outn inp vss sky130_fd_pr__res_high_po w=1 l=6.3
xcfp outp inn sky130_fd_pr__cap_mim_m3_1 w=30 l=132.3
xcfn outn inp sky130_fd_pr__cap_mim_m3_1 w=30 l=132.3

* shunts for the rf and 2 f_lo currents
xcsp inp vss sky130_fd_pr__cap_mim_m3_1 w=55 l=91.6
xcsn inn vss sky130_fd_pr__cap_mim_m3_1 w=55 l=91.6
.ends eupra_tiafb
