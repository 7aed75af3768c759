* lo couplings case: known capacitances, one pair split over two elements and one in reversed order
.subckt couplings lop lon bbp bbn mix_p mix_n vss
C0 lop bbp 1.0e-15
C1 bbp lop 0.5e-15
C2 bbn lop 1.25e-15
C3 lon bbp 2e-15
C4 lon bbn 2e-15
C5 mix_p lop 3e-15
C6 lon mix_n 4e-15
C7 mix_n lop 0.1e-15
C8 bbp vss 100e-15
C9 mix_p lon 0.2e-15
.ends couplings
