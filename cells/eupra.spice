* eupra channel: 50 ohm antenna port to differential IF
.subckt eupra rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd vss

* front end
xbalun rf_in gp gn gct vss eupra_balun
xvi gp gn dp dn gct ib_vi vdd vss eupra_vi
xload dp dn sp sn vdd vss eupra_load

* mixer and lo buffer
xlobuf lo_p lo_n lop lon vdd vss eupra_lobuf
xmixer sp sn lop lon bbp bbn vss eupra_mixer

* transresistance amplifier
xota bbp bbn if_p if_n cmc ib_ota vdd vss eupra_ota
xcmfb if_p if_n vcm cmc ib_cmfb vdd vss eupra_cmfb
xtiafb bbp bbn if_p if_n vss eupra_tiafb

* trim and bias
xdac trim4 trim3 trim2 trim1 trim0 bbp bbn ib_dac vdd vss eupra_dac
xbias ibias vcm ib_vi ib_ota ib_cmfb ib_dac vdd vss eupra_bias
.ends eupra
