* load transformer t2, 1:2.2 step-up, centre taps at vdd and vss
.subckt eupra_load dp dn sp sn vdd vss

* primary halves, dp to vdd and vdd to dn
lpa dp p1 3.5n
rpa p1 vdd 10.2
lpb vdd p2 3.5n
rpb p2 dn 10.2

* secondary halves, sp to vss and vss to sn
lsa sp s1 17.5n
rsa s1 vss 51.2
lsb vss s2 17.5n
rsb s2 sn 51.2

* coupling, the loss of each half is set for q = 10 of the whole winding
kpp lpa lpb 0.9
kss lsa lsb 0.9
k1 lpa lsa 0.8
k2 lpa lsb 0.8
k3 lpb lsa 0.8
k4 lpb lsb 0.8
.ends eupra_load
