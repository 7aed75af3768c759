eupra model: static curve, output admittance and transconductance of the v-i stage
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

vdd vdd 0 {vdd}
vss vss 0 0
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ 0 0 0 vdd 0 0 0 0 eupra_drive
xbias ibias vcm ib_vi ib_ota ib_dac vdd vss eupra_bias

* no channel drives the if pins here, so they are held at dc to keep the matrix regular
rif_p if_p 0 1meg
rif_n if_n 0 1meg

* gates about their own bias, drains held at vdd for the static curve and fed through chokes
* for the output admittance
vsweep sweep 0 dc 0 ac 0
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
let z_out = v(dp) - v(dn)
let y_out_re = real(1 / z_out)
let y_out_im = imag(1 / z_out)
echo "y_out_re = $&y_out_re"
echo "y_out_im = $&y_out_im"

* The chokes leave the drains open at the lo frequency, so the current into a short is the open
* drain voltage over the output impedance.
alter iout ac = 0
alter vsweep ac = 1
ac lin 1 2.45e9 2.45e9
let gm_rf = mag((v(dp) - v(dn)) / ac1.z_out)
echo "gm_rf = $&gm_rf"
.endc
.end
