eupra model: coupling mims between the load's secondary and the mixer port
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

vdd vdd 0 {vdd}
vss vss 0 0
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ 0 0 0 vdd 0 0 0 0 eupra_drive

* the core alone, both lo inputs low so every switch is off
xlobuf lo_p lo_n lop lon vdd vss eupra_lobuf
xcore sp sn lop lon bbp bbn mix_p mix_n if_p if_n if_p if_n cmc cmc
+ vcm ib_ota ib_dac trim4 trim3 trim2 trim1 trim0 vdd vss eupra_core
xbias ibias vcm ib_vi ib_ota ib_dac vdd vss eupra_bias

* secondary side held at the load's centre tap through chokes, mixer port shorted
lsecondary_p sp vss 1m
lsecondary_n sn vss 1m
isecondary sn sp dc 0 ac 1
rport mix_p mix_n 0.01

.control
set num_threads=1
ac lin 1 2.45e9 2.45e9
let y_in = 1 / (v(sp) - v(sn))
let through = (v(mix_p) - v(mix_n)) / 0.01
let y_in_re = real(y_in)
let y_in_im = imag(y_in)
let through_re = real(through)
let through_im = imag(through)
echo "y_in_re = $&y_in_re"
echo "y_in_im = $&y_in_im"
echo "through_re = $&through_re"
echo "through_im = $&through_im"
.endc
.end
