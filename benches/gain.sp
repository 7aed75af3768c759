eupra gain: zero-if conversion gain, 5 mhz roll-off, if bandwidth, supply power
* three copies of the channel share one transient: rf at 0 degrees, at 90 degrees, and off
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

.param flo = 2.45e9
.param tlo = {1 / flo}
* -40 dBm available from 50 ohm: 6.325 mV emf amplitude, 3.162 mV available
.param vemf = 6.3246e-3

* one channel on its testbench, code 10000
.subckt bench rf_source lo_p_source lo_n_source if_p if_n vdd
xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ rf_source lo_p_source lo_n_source vdd 0 0 0 0 eupra_drive
.ends bench

* complementary lo, 50 ps edges
vlop lo_p_src 0 pulse(0 {vdd} 0 50p 50p {tlo / 2 - 50p} {tlo})
vlon lo_n_src 0 pulse({vdd} 0 0 50p 50p {tlo / 2 - 50p} {tlo})

vrfi rf_i 0 dc 0 sin(0 {vemf} {flo} 0 0 0)
vrfq rf_q 0 dc 0 sin(0 {vemf} {flo} 0 0 90)
vddi vdd_i 0 {vdd}
vddq vdd_q 0 {vdd}
vddo vdd_o 0 {vdd}
xi rf_i lo_p_src lo_n_src if_p_i if_n_i vdd_i bench
xq rf_q lo_p_src lo_n_src if_p_q if_n_q vdd_q bench
xo 0 lo_p_src lo_n_src if_p_o if_n_o vdd_o bench

* held-mixer transresistance probe on the rf-off copy, silent in the transient
iacp 0 xo.xdut.bbp dc 0 ac 0.5
iacn 0 xo.xdut.bbn dc 0 ac 0.5 180

.control
set num_threads=1
option klu
save v(if_p_i) v(if_n_i) v(if_p_q) v(if_n_q) v(if_p_o) v(if_n_o) v(vdd_o) i(vddo)
let tstop = 400 / 2.45e9
let tfrom = 300 / 2.45e9

* 400 lo cycles, the last 100 averaged
tran 10p $&tstop
let vd_i = v(if_p_i) - v(if_n_i)
let vd_q = v(if_p_q) - v(if_n_q)
let vd_o = v(if_p_o) - v(if_n_o)
meas tran d0 avg vd_i from=$&tfrom to=$&tstop
meas tran d90 avg vd_q from=$&tfrom to=$&tstop
meas tran doff avg vd_o from=$&tfrom to=$&tstop
meas tran idd avg i(vddo) from=$&tfrom to=$&tstop
let supply = v(vdd_o)[0]
let vavail = 6.3246e-3 / 2
let cg = sqrt((d0 - doff)^2 + (d90 - doff)^2) / vavail
let cg_db = 20 * log10(cg)
let power_mw = -1e3 * idd * supply
let offset_lo_mv = 1e3 * doff

* held mixer: the lo sources rest at their dc levels
ac dec 40 100k 200meg
let zt = mag(v(if_p_o) - v(if_n_o))
let zt0 = zt[0]
let zt3db = zt0 / sqrt(2)
meas ac z5 find zt at=5e6
meas ac bw when zt=$&zt3db fall=1
let rolloff_db = 20 * log10(z5 / zt0)
let bw_mhz = bw / 1e6
let cg_5mhz_db = tran1.cg_db + rolloff_db

echo "cg_db = $&tran1.cg_db"
echo "cg_5mhz_db = $&cg_5mhz_db"
echo "rolloff_db = $&rolloff_db"
echo "bw_mhz = $&bw_mhz"
echo "power_mw = $&tran1.power_mw"
echo "offset_lo_mv = $&tran1.offset_lo_mv"
.endc
.end
