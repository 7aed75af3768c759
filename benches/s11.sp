eupra input match of the whole channel, mixer held
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ rf_source vdd 0 vdd 0 0 0 0 eupra_drive
vdd vdd 0 {vdd}
vrf rf_source 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rf_in rf_source xdut.gp xdut.gn
ac lin 101 2.4g 2.5g

let zin = v(rf_in) / ((v(rf_source) - v(rf_in)) / 50)
let z_real = real(zin)
let z_imag = imag(zin)
wrdata s11_port.txt z_real z_imag

* differential gate voltage over the available port voltage, half the source emf
let gate_ratio = mag(v(xdut.gp) - v(xdut.gn)) / 0.5
meas ac gate_gain find gate_ratio at=2.45g
.endc
.end
