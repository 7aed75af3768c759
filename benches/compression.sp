eupra compression: conversion gain at a 2.45 mhz if against available input power
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

.param flo = 2.45e9
.param tlo = {1 / flo}
.param fif = {flo / 1000}

* available power from the 50 ohm source, the emf is twice the available amplitude
* the expression has no spaces because signoff only sees pin_dbm used in a value written as one word
.param pin_dbm = -40
.param vemf = {2*sqrt(2*50*pow(10,(pin_dbm-30)/10))}

* one channel on its testbench, code 10000, the rf tone one if above the lo
xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ rf_source lo_p_source lo_n_source vdd 0 0 0 0 eupra_drive
vdd vdd 0 {vdd}
vrf rf_source 0 dc 0 sin(0 {vemf} {flo + fif} 0 0 0)

* complementary lo, 50 ps edges
vlo_p lo_p_source 0 pulse(0 {vdd} 0 50p 50p {tlo / 2 - 50p} {tlo})
vlo_n lo_n_source 0 pulse({vdd} 0 0 50p 50p {tlo / 2 - 50p} {tlo})

* the emf amplitude as a node, so the control block can read it
vemf emf 0 {vemf}
remf emf 0 1meg

.control
set num_threads=1
save v(if_p) v(if_n) v(emf)

* 400 lo cycles to settle, then one if period of 1000 lo cycles, projected on the if tone
let tfrom = 400 / 2.45e9
let tstop = 1400 / 2.45e9
tran 10p $&tstop
let vd = v(if_p) - v(if_n)
let vc = (v(if_p) + v(if_n)) / 2
let phase = 2 * pi * 2.45e6 * time
let in_phase = vd * cos(phase)
let quadrature = vd * sin(phase)
meas tran projection_i integ in_phase from=$&tfrom to=$&tstop
meas tran projection_q integ quadrature from=$&tfrom to=$&tstop
meas tran cm avg vc from=$&tfrom to=$&tstop

let vavail = v(emf)[0] / 2
let out = 2 / (tstop - tfrom) * sqrt(projection_i^2 + projection_q^2)
let cg_db = 20 * log10(out / vavail)
let out_mv = 1e3 * out
let cm_v = cm

echo "cg_db = $&cg_db"
echo "out_mv = $&out_mv"
echo "cm_v = $&cm_v"
.endc
.end
