* lo couplings case: a capacitor whose value has no number
.subckt couplings lop lon bbp bbn mix_p mix_n
C0 lop bbp 1.0e-15
C1 lon bbn value
C2 mix_p mix_n 1e-15
.ends couplings
