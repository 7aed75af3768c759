eupra mixer switch on-resistance at the held operating point
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

* lo held with lo_p high, so the switch from mix_p to bbp conducts
* trim at 11111, where the dac lifts the channel most
xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ 0 vdd 0 vdd vdd vdd vdd vdd eupra_drive
vdd vdd 0 {vdd}

* test current into the switch's coupling side, taken by the tia's virtual ground
iprobe 0 xdut.mix_p dc 0 ac 1m

.control
set num_threads=1
op
let channel_v = v(xdut.bbp)
echo "channel_v = $&channel_v"
ac lin 3 0.9meg 1.1meg
let rswitch = abs(real(v(xdut.mix_p) - v(xdut.bbp)) / 1m)
meas ac ron_ohm find rswitch at=1meg
.endc
.end
