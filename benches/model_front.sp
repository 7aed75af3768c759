eupra model: input network, v-i stage and load at the lo frequency
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

.param dtemp_source = 0

vdd vdd 0 {vdd}
vss vss 0 0
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ rf_source 0 0 vdd 0 0 0 0 eupra_drive dtemp_source={dtemp_source}
vrf rf_source 0 dc 0 ac 1

* front end into the core, both lo inputs low so every switch is off
xbalun rf_in gp gn gct vss eupra_balun
xvi gp gn dp dn gct ib_vi vdd vss eupra_vi
xload dp dn sp sn vdd vss eupra_load
xlobuf lo_p lo_n lop lon vdd vss eupra_lobuf
xcore sp sn lop lon bbp bbn mix_p mix_n if_p if_n if_p if_n cmc cmc
+ vcm ib_ota ib_dac trim4 trim3 trim2 trim1 trim0 vdd vss eupra_core
xbias ibias vcm ib_vi ib_ota ib_dac vdd vss eupra_bias

* mixer port shorted through a noiseless sense, opened for its admittance
rport mix_p mix_n 0.01 noisy=0
iport mix_n mix_p dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
let vavail = 0.5

* front-end noise into the shorted port
noise v(mix_p, mix_n) vrf lin 1 2.45e9 2.45e9 1
setplot noise1
write model_front_noise.raw

* gain of the input network
ac lin 1 2.45e9 2.45e9
let a_in = mag(v(gp) - v(gn)) / vavail
echo "a_in = $&a_in"

* port admittance, rf off
alter vrf ac = 0
alter rport = 1e9
alter iport ac = 1
ac lin 1 2.45e9 2.45e9
let yport = 1 / (v(mix_p) - v(mix_n))
let r_port = 1 / real(yport)
let c_port = imag(yport) / (2 * pi * 2.45e9)
echo "r_port = $&r_port"
echo "c_port = $&c_port"
.endc
.end
