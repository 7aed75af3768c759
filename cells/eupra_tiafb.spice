* eupra tia feedback and input shunts
.subckt eupra_tiafb inp inn outp outn vss

* feedback
xrfp outp inn vss sky130_fd_pr__res_high_po w=2 l=6.3
xrfn outn inp vss sky130_fd_pr__res_high_po w=2 l=6.3
xcfp outp inn sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xcfn outn inp sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* shunts for the rf and 2 f_lo currents
xcsp inp vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xcsn inn vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71
.ends eupra_tiafb
