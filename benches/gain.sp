eupra gain: zero-if conversion gain, 5 mhz roll-off, if bandwidth, supply power
.include $ROOT/cells/eupra.spice

.param flo = 2.45e9
.param tlo = {1 / flo}
* -40 dBm available from 50 ohm: 6.325 mV emf amplitude, 3.162 mV available
.param vemf = 6.3246e-3
.param vavail = {vemf / 2}

xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iib vref ibias 20u
rib vref ibias 1meg

* antenna port
vrf rf_src 0 dc 0 sin(0 {vemf} {flo} 0 0 0)
rrf rf_src rf_in 50

* complementary lo through 100 ohm, 50 ps edges
vlop lo_p_src 0 pulse(0 {vdd} 0 50p 50p {tlo / 2 - 50p} {tlo})
vlon lo_n_src 0 pulse({vdd} 0 0 50p 50p {tlo / 2 - 50p} {tlo})
rlop lo_p_src lo_p 100
rlon lo_n_src lo_n 100

* trim code 10000
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* if load: next stage
cifp if_p 0 1p
cifn if_n 0 1p
rif if_p if_n 20k

* held-mixer transimpedance probe, silent in the transient
iacp 0 xdut.bbp dc 0 ac 0.5
iacn 0 xdut.bbn dc 0 ac 0.5 180

.control
set num_threads=1
save v(if_p) v(if_n) v(vdd) i(vdd)
let tstop = 400 / 2.45e9
let tfrom = 300 / 2.45e9

* zero if at 0 and 90 degrees, then rf off
tran 10p $&tstop
let vd = v(if_p) - v(if_n)
meas tran d0 avg vd from=$&tfrom to=$&tstop
alter @vrf[sin] = [ 0 6.3246e-3 2.45e9 0 0 90 ]
tran 10p $&tstop
let vd = v(if_p) - v(if_n)
meas tran d90 avg vd from=$&tfrom to=$&tstop
alter @vrf[sin] = [ 0 0 2.45e9 0 0 0 ]
tran 10p $&tstop
let vd = v(if_p) - v(if_n)
meas tran doff avg vd from=$&tfrom to=$&tstop
meas tran idd avg i(vdd) from=$&tfrom to=$&tstop
let supply = v(vdd)[0]

* held mixer: the lo sources rest at their t = 0 levels
ac dec 40 100k 200meg
let zt = mag(v(if_p) - v(if_n))
let zt0 = zt[0]
let zt3db = zt0 / sqrt(2)
meas ac z5 find zt at=5e6
meas ac bw when zt=$&zt3db fall=1
let rolloff_db = 20 * log10(z5 / zt0)
let bw_mhz = bw / 1e6

let vavail = 6.3246e-3 / 2
let cg = sqrt((tran1.d0 - tran3.doff)^2 + (tran2.d90 - tran3.doff)^2) / vavail
let cg_db = 20 * log10(cg)
let cg_5mhz_db = cg_db + rolloff_db
let power_mw = -1e3 * tran3.idd * tran3.supply
let offset_lo_mv = 1e3 * tran3.doff
echo "cg_db = $&cg_db"
echo "cg_5mhz_db = $&cg_5mhz_db"
echo "rolloff_db = $&rolloff_db"
echo "bw_mhz = $&bw_mhz"
echo "power_mw = $&power_mw"
echo "offset_lo_mv = $&offset_lo_mv"
.endc
.end
