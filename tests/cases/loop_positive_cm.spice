* the two-pole loops of loop_two_pole.spice with the common-mode loop's first stage inverted,
* so that it feeds back positively
.param c1 = 159.155p
.param c2 = 0.397887p
.param c3 = 15.9155p
.param c4 = 0.795775p

* differential: gain 2 x 250 to the outputs, poles at 1 MHz and 400 MHz
efirst xp 0 fb_p fb_n -250
rfirst xp y1 1k
cfirst y1 0 {c1}
ebuffer y2 0 y1 0 1
rsecond y2 y3 1k
csecond y3 0 {c2}
eout_p op 0 y3 0 1
eout_n on 0 y3 0 -1
rout_p op if_p 100
rout_n on if_n 100
rload_p fb_p 0 10k
rload_n fb_n 0 10k

* common mode: gain 100, poles at 10 MHz and 200 MHz
ecm_first xc 0 cmc_ota 0 100
rcm_first xc z1 1k
ccm_first z1 0 {c3}
ecm_buffer z2 0 z1 0 1
rcm_second z2 z3 1k
ccm_second z3 0 {c4}
ecm_out co 0 z3 0 1
rcm_out co cmc_cmfb 100
rcm_load cmc_ota 0 10k

