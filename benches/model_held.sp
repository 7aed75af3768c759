vdd vdd 0 {vdd}
vss vss 0 0
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ 0 lo_p_source 0 code4 code3 code2 code1 code0 eupra_drive
vlo lo_p_source 0 {vdd}
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* the channel's leaves, lo_p held high; each feedback strap closes through a current sense
xbalun rf_in gp gn gct vss eupra_balun
xvi gp gn dp dn gct ib_vi vdd vss eupra_vi
xload dp dn sp sn vdd vss eupra_load
xlobuf lo_p lo_n lop lon vdd vss eupra_lobuf
xcore sp sn lop lon bbp bbn mix_p mix_n if_p if_n fb_p fb_n cmc cmc
+ vcm ib_ota ib_dac trim4 trim3 trim2 trim1 trim0 vdd vss eupra_core
xbias ibias vcm ib_vi ib_ota ib_dac vdd vss eupra_bias
vstrap_p if_p fb_p 0
vstrap_n if_n fb_n 0
