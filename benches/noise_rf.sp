eupra noise, rf side: v-i stage, load and mixer at f_lo, 3 f_lo and 5 f_lo, and z_bb with the lo running
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

.param dtemp_source = 0
.param vbb = 0.48
.param flo = 2.45e9
.param tlo = {1 / flo}

vdd vdd 0 {vdd}
vss vss 0 0
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ rf_source lo_p_source lo_n_source vdd 0 0 0 0 eupra_drive dtemp_source={dtemp_source}
vrf rf_source 0 dc 0 ac 1
vlo_p lo_p_source 0 dc {vdd} pulse(0 {vdd} 0 50p 50p {tlo / 2 - 50p} {tlo})
vlo_n lo_n_source 0 dc 0 pulse({vdd} 0 0 50p 50p {tlo / 2 - 50p} {tlo})

* the channel's leaves; each feedback end is tied to the ota input that its r_f and c_f
* already reach, so the feedback carries no current while the ota inputs are held
xbalun rf_in gp gn gct vss eupra_balun
xvi gp gn dp dn gct ib_vi vdd vss eupra_vi
xload dp dn sp sn vdd vss eupra_load
xlobuf lo_p lo_n lop lon vdd vss eupra_lobuf
xcore sp sn lop lon bbp bbn mix_p mix_n if_p if_n bbn bbp cmc cmc
+ vcm ib_ota ib_dac trim4 trim3 trim2 trim1 trim0 vdd vss eupra_core
xbias ibias vcm ib_vi ib_ota ib_dac vdd vss eupra_bias

* ota inputs held through noiseless senses far below the 10 pf shunts' reactance
rsp bbp bbp_dc 0.01 noisy=0
rsn bbn bbn_dc 0.01 noisy=0
vdp bbp_dc bbp_cm dc 0
vdn bbn_cm bbn_dc dc 0
vbbp bbp_cm 0 {vbb}
vbbn bbn_cm 0 {vbb}

.control
set num_threads=1
set filetype=ascii

* front-end noise with the mixer held, before any transient
noise v(bbp,bbn) vrf lin 2 2.45e9 2.46e9 1
setplot noise1
write noise_rf.raw

* the same at the odd harmonics that the square-wave lo folds down
noise v(bbp,bbn) vrf lin 2 7.35e9 7.36e9 1
setplot noise3
write noise_rf3.raw
noise v(bbp,bbn) vrf lin 2 12.25e9 12.26e9 1
setplot noise5
write noise_rf5.raw

* z_bb: 10 mV across the ota inputs, the dac's steady currents taken out by the held op
alter vdp dc = 5m
alter vdn dc = 5m
save i(vbbp) i(vbbn)
setplot const
let tstop = 200 / 2.45e9
let tfrom = 100 / 2.45e9
op
let ip_held = i(vbbp)
let in_held = i(vbbn)
set ip_held = "$&ip_held"
set in_held = "$&in_held"
tran 10p $&tstop
meas tran ip avg i(vbbp) from=$&tfrom to=$&tstop
meas tran in avg i(vbbn) from=$&tfrom to=$&tstop
let iloop = ((in - $in_held) - (ip - $ip_held)) / 2
let zbb = 10m / iloop
echo "zbb_ohm = $&zbb"
.endc
.end
