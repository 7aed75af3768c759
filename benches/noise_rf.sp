eupra noise, rf side: v-i stage, load and mixer at 2.45 ghz, and z_bb with the lo running
* bbp and bbn are held by dc sources through noiseless 1 ohm senses: they stand for the 10 pF shunts

.param dtemp_source = 0
.param vbb = 0.48
.param flo = 2.45e9
.param tlo = {1 / flo}

xbalun rf_in gp gn gct 0 eupra_balun
xvi gp gn dp dn gct ib_vi vdd 0 eupra_vi
xload dp dn sp sn vdd 0 eupra_load
xlobuf lo_p lo_n lop lon vdd 0 eupra_lobuf
xmixer sp sn lop lon bbp bbn 0 eupra_mixer
xbias ibias vcm ib_vi ib_ota ib_cmfb ib_dac vdd 0 eupra_bias

* bias outputs that feed the if side sink from the supply here
vdd vdd 0 {vdd}
vib_ota ib_ota 0 {vdd}
vib_cmfb ib_cmfb 0 {vdd}
vib_dac ib_dac 0 {vdd}
vref vref 0 {vdd}
iib vref ibias 20u
rib vref ibias 1meg

vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50 dtemp={dtemp_source}
vlop lo_p_src 0 dc {vdd} pulse(0 {vdd} 0 50p 50p {tlo / 2 - 50p} {tlo})
vlon lo_n_src 0 dc 0 pulse({vdd} 0 0 50p 50p {tlo / 2 - 50p} {tlo})
rlop lo_p_src lo_p 100
rlon lo_n_src lo_n 100

rsp bbp bbp_dc 1 noisy=0
rsn bbn bbn_dc 1 noisy=0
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

* z_bb: 10 mV across the if ports, lo running, last 100 cycles averaged
alter vdp dc = 5m
alter vdn dc = 5m
save i(vbbp) i(vbbn)
setplot const
let tstop = 200 / 2.45e9
let tfrom = 100 / 2.45e9
tran 10p $&tstop
meas tran ip avg i(vbbp) from=$&tfrom to=$&tstop
meas tran in avg i(vbbn) from=$&tfrom to=$&tstop
let iloop = (in - ip) / 2
let zbb = 10m / iloop
echo "zbb_ohm = $&zbb"
.endc
.end
