eupra noise, if side: held channel at 1 mhz with z_bb across the ota inputs
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

.param dtemp_source = 0
.param zbb = 1e9

xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ rf_source vdd 0 vdd 0 0 0 0 eupra_drive dtemp_source={dtemp_source}
vdd vdd 0 {vdd}
vrf rf_source 0 dc 0 ac 1

* the switching mixer's baseband impedance, noiseless because its noise is the front end's
rzbb xdut.bbp xdut.bbn {zbb} noisy=0

* loop current into bbp, out of bbn, for the transresistance
iacp 0 xdut.bbp dc 0 ac 0
iacn xdut.bbn 0 dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
op
let vbb = (v(xdut.bbp) + v(xdut.bbn)) / 2
echo "vbb_v = $&vbb"
noise v(if_p,if_n) vrf lin 2 1e6 1.01e6 1
setplot noise1
write noise_if.raw
alter @vrf[acmag] = 0
alter @iacp[acmag] = 1
alter @iacn[acmag] = 1
ac lin 3 1e6 1.02e6
let zt = mag(v(if_p) - v(if_n))
let zt_1mhz = mean(zt)
echo "zt_ohm = $&zt_1mhz"
.endc
.end
