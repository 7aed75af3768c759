* input transformer t1, 1:3 with a centre-tapped secondary
.subckt eupra_balun rf_in gp gn gct vss

* primary, rf_in to ground
lp rf_in p1 2.57n
rp p1 vss 3.95

* secondary halves, gp to gct and gct to gn
lsa gp s1 6.09n
rsa s1 gct 17.8
lsb gct s2 6.09n
rsb s2 gn 17.8

* coupling, the loss of each half is set for q = 10 of the whole winding
kpa lp lsa 0.8
kpb lp lsb 0.8
kab lsa lsb 0.9
.ends eupra_balun
