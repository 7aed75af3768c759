eupra model: the channel's own zero-if gain, for the model's agreement
* two copies of the channel share one transient, rf at 0 and at 90 degrees
* Without mismatch the gain bench's rf-off copy reads under 1 uV against about 90 mV of signal,
* so this bench leaves that copy out and saves a third of its time.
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
xi rf_i lo_p_src lo_n_src if_p_i if_n_i vdd_i bench
xq rf_q lo_p_src lo_n_src if_p_q if_n_q vdd_q bench

.control
set num_threads=1
option klu
save v(if_p_i) v(if_n_i) v(if_p_q) v(if_n_q)

* The gain bench runs 400 lo cycles. 200 cycles, the last 50 averaged, read within 0.01 dB of
* it at tt and 0.07 dB at ss_hot_rc on the schematic, and halve this bench's time.
let tstop = 200 / 2.45e9
let tfrom = 150 / 2.45e9
tran 10p $&tstop
let vd_i = v(if_p_i) - v(if_n_i)
let vd_q = v(if_p_q) - v(if_n_q)
meas tran d0 avg vd_i from=$&tfrom to=$&tstop
meas tran d90 avg vd_q from=$&tfrom to=$&tstop
let vavail = 6.3246e-3 / 2
let cg = sqrt(d0^2 + d90^2) / vavail
let cg_db = 20 * log10(cg)
echo "cg_channel_db = $&cg_db"
.endc
.end
