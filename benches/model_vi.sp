eupra model: static curve of the v-i stage
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

vdd vdd 0 {vdd}
vss vss 0 0
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ 0 0 0 vdd 0 0 0 0 eupra_drive
xbias ibias vcm ib_vi ib_ota ib_cmfb ib_dac vdd vss eupra_bias

* gates about their own bias, drains held at vdd for the static curve and fed through chokes
* for the output admittance
vsweep sweep 0 0
xvi gp gn dp dn gct ib_vi vdd vss eupra_vi
bgate_p gp 0 v = v(gct) + v(sweep) / 2
bgate_n gn 0 v = v(gct) - v(sweep) / 2
vdrain_p vdd feed_p 0
vdrain_n vdd feed_n 0
lchoke_p feed_p dp 1m
lchoke_n feed_n dn 1m
iout dn dp dc 0 ac 1

.control
set num_threads=1
dc vsweep -0.8 0.8 4m
let i_vi = (i(vdrain_p) - i(vdrain_n)) / 2
wrdata model_vi.dat i_vi

* output admittance at the lo frequency
ac lin 1 2.45e9 2.45e9
let r_out = 1 / real(1 / (v(dp) - v(dn)))
echo "r_out = $&r_out"
.endc
.end
