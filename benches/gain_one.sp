eupra gain_one: zero-if conversion gain of one part, three transients in one session
* A mismatch sample is one part only within one copy of the channel, so the rf phases and the
* rf-off run are transients of the same copy, with the rf source altered between them.
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

.param flo = 2.45e9
.param tlo = {1 / flo}
* -40 dBm available from 50 ohm: 6.325 mV emf amplitude, 3.162 mV available
.param vemf = 6.3246e-3

* channel, code 10000
xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ rf_source lo_p_source lo_n_source vdd 0 0 0 0 eupra_drive
vdd vdd 0 {vdd}

* complementary lo, 50 ps edges
vlop lo_p_source 0 pulse(0 {vdd} 0 50p 50p {tlo / 2 - 50p} {tlo})
vlon lo_n_source 0 pulse({vdd} 0 0 50p 50p {tlo / 2 - 50p} {tlo})
vrf rf_source 0 dc 0 sin(0 {vemf} {flo} 0 0 0)

.control
set num_threads=1
option klu
save v(if_p) v(if_n)

* 200 lo cycles a run, the last 50 averaged, as the model bench's zero-if transient
let tstop = 200 / 2.45e9
let tfrom = 150 / 2.45e9

* rf at 0 degrees
tran 10p $&tstop
let vd = v(if_p) - v(if_n)
meas tran d0 avg vd from=$&tfrom to=$&tstop

* rf at 90 degrees
alter @vrf[sin] = [ 0 6.3246e-3 2.45e9 0 0 90 ]
tran 10p $&tstop
let vd = v(if_p) - v(if_n)
meas tran d90 avg vd from=$&tfrom to=$&tstop

* rf off
alter @vrf[sin] = [ 0 0 2.45e9 0 0 0 ]
tran 10p $&tstop
let vd = v(if_p) - v(if_n)
meas tran doff avg vd from=$&tfrom to=$&tstop

let vavail = 6.3246e-3 / 2
let cg = sqrt((tran1.d0 - doff)^2 + (tran2.d90 - doff)^2) / vavail
let cg_db = 20 * log10(cg)
let offset_mv = 1e3 * doff
echo "cg_db = $&cg_db"
echo "offset_lo_mv = $&offset_mv"
.endc
.end
