* linear offset stand-in for the channel, with a known best trim code
.subckt eupra rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd vss

* pins read at half supply
rrf rf_in vss 1meg
rbias ibias vss 30k
rlo_p lo_p vss 1meg
rlo_n lo_n vss 1meg
bcode code vss v = 16 * u(v(trim4) - v(vdd) / 2) + 8 * u(v(trim3) - v(vdd) / 2)
+ + 4 * u(v(trim2) - v(vdd) / 2) + 2 * u(v(trim1) - v(vdd) / 2) + u(v(trim0) - v(vdd) / 2)
rcode code vss 1meg

* offset in mV: 1.5 mV steps, 4.1 mV before trim, +/-0.3 mV by LO phase, drift of 20 uV/K and 5 mV/V
boffset offset vss v = 1.5 * (v(code) - 16) + 4.1 + 0.3 * (v(lo_p) - v(lo_n)) / v(vdd)
+ + 0.02 * (temper - 27) + 5 * (v(vdd) - 1.8)
roffset offset vss 1meg
bif_p if_p vss v = 0.45 + 0.5e-3 * v(offset)
bif_n if_n vss v = 0.45 - 0.5e-3 * v(offset)
.ends eupra
