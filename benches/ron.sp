eupra mixer switch on-resistance, lo held static
vdd vdd 0 {vdd}

* lo held with lo_p high, so lop drives xm1 on
vlop lop_drive 0 {vdd}
vlon lon_drive 0 0
rlop lop_drive lo_p 100
rlon lon_drive lo_n 100

* channel at vcm plus the dac lift
vbp bbp 0 0.48
vbn bbn 0 0.48

* test current through the coupling capacitor into the switch node
iprobe 0 sp dc 0 ac 1m
rsp sp 0 1meg
rsn sn 0 1meg

xlobuf lo_p lo_n lop lon vdd 0 eupra_lobuf
xmixer sp sn lop lon bbp bbn 0 eupra_mixer

.control
set num_threads=1
save bbp xmixer.xp i(vbp)
ac lin 3 0.9meg 1.1meg
let rswitch = abs(real((v(xmixer.xp)-v(bbp))/i(vbp)))
meas ac ron_ohm find rswitch at=1meg
.endc
.end
