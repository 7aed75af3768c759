* eupra channel: 50 ohm antenna port to differential IF
.subckt eupra rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd vss

* front end
xbalun rf_in gp gn gct vss eupra_balun
xvi gp gn dp dn gct ib_vi vdd vss eupra_vi
xload dp dn sp sn vdd vss eupra_load
xlobuf lo_p lo_n lop lon vdd vss eupra_lobuf

* drawn core, with both loop breaks strapped
xcore sp sn lop lon bbp bbn mix_p mix_n if_p if_n if_p if_n cmc cmc
+ vcm ib_ota ib_dac trim4 trim3 trim2 trim1 trim0 vdd vss eupra_core

xbias ibias vcm ib_vi ib_ota ib_dac vdd vss eupra_bias

* wires between the cells, from the macro floorplan
cwire_gp gp vss 4.3f
cwire_gn gn vss 4.3f
cwire_dp dp vss 7.5f
cwire_dn dn vss 7.5f
cwire_sp sp vss 2.1f
cwire_sn sn vss 2.1f
.ends eupra
