* eupra port drive, the bench side of every pin
.subckt eupra_drive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ rf_source lo_p_source lo_n_source code4 code3 code2 code1 code0 params: dtemp_source=0

* antenna, its resistor held at 290 K by the noise bench
rrf rf_source rf_in 50 dtemp={dtemp_source}

* lo and trim pins
rlo_p lo_p_source lo_p 100
rlo_n lo_n_source lo_n 100
rtrim4 code4 trim4 1k
rtrim3 code3 trim3 1k
rtrim2 code2 trim2 1k
rtrim1 code1 trim1 1k
rtrim0 code0 trim0 1k

* bias reference, sunk by the macro
vreference reference 0 {vdd}
ireference reference ibias 20u
rreference reference ibias 1meg

* next stage
cif_p if_p 0 1p
cif_n if_n 0 1p
rif if_p if_n 20k
.ends eupra_drive
