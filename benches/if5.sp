eupra if5: conversion gain at a 5 mhz if with the lo running
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

.param flo = 2.45e9
.param tlo = {1 / flo}
.param vemf = 6.3246e-3

xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ rf_source lo_p_source lo_n_source vdd 0 0 0 0 eupra_drive
vdd vdd 0 {vdd}

* -40 dBm available at f_LO + 5 MHz
vrf rf_source 0 dc 0 sin(0 {vemf} {flo + 5e6} 0 0 0)
vlo_p lo_p_source 0 pulse(0 {vdd} 0 50p 50p {tlo / 2 - 50p} {tlo})
vlo_n lo_n_source 0 pulse({vdd} 0 0 50p 50p {tlo / 2 - 50p} {tlo})

.control
set num_threads=1
option klu
save v(if_p) v(if_n)

* 100 ns to settle, then one whole if period
tran 10p 300n
linearize v(if_p) v(if_n)
let vd = v(if_p) - v(if_n)
let n = length(vd)
let k = floor(100n / (time[1] - time[0]) + 0.5)
let window = vd[k,n - 1]
let t = time[k,n - 1]
let c = mean(window * cos(2 * pi * 5e6 * t))
let s = mean(window * sin(2 * pi * 5e6 * t))
let amplitude = 2 * sqrt(c^2 + s^2)
let cg_if5_db = 20 * log10(amplitude / (6.3246e-3 / 2))
echo "cg_if5_db = $&cg_if5_db"
.endc
.end
