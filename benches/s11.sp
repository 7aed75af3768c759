eupra input match, balun and v-i converter with its load
vdd vdd 0 {vdd}

* antenna port
vrf src 0 dc 0 ac 1
rsrc src rf_in 50

* bias mirror and held lo
ibias ib_vi 0 20u
vlop lop_drive 0 {vdd}
vlon lon_drive 0 0
rlop lop_drive lo_p 100
rlon lon_drive lo_n 100

* baseband held at the tia input level
vbp bbp 0 0.47
vbn bbn 0 0.47

xbalun rf_in gp gn gct 0 eupra_balun
xvi gp gn dp dn gct ib_vi vdd 0 eupra_vi
xload dp dn sp sn vdd 0 eupra_load
xlobuf lo_p lo_n lop lon vdd 0 eupra_lobuf
xmixer sp sn lop lon bbp bbn 0 eupra_mixer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rf_in src gp gn
ac lin 101 2.4g 2.5g

let zin = v(rf_in)/((v(src)-v(rf_in))/50)
let z_real = real(zin)
let z_imag = imag(zin)
wrdata s11_port.txt z_real z_imag

* differential gate voltage over the available port voltage, half the source emf
let gate_ratio = mag(v(gp)-v(gn))/0.5
meas ac gate_gain find gate_ratio at=2.45g
.endc
.end
