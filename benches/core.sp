eupra core: held-mixer transresistance and output common mode, both loop breaks strapped
vdd vdd 0 {vdd}

xcore sp sn lop lon bbp bbn mix_p mix_n if_p if_n if_p if_n cmc cmc
+ vcm ib_ota ib_dac trim4 trim3 trim2 trim1 trim0 vdd 0 eupra_core

* bias currents sunk from the mirror inputs, as the bias block sinks them
iib_ota ib_ota 0 40u
iib_dac ib_dac 0 20u
vvcm vcm 0 {vdd / 4}

* lo held with lop high, code 10000
vlop lop_drive 0 {vdd}
rlop lop_drive lop 100
rlon 0 lon 100
rt4 vdd trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* the load secondary returns both coupling capacitors to vss at the if
rsp sp 0 10
rsn sn 0 10

* differential test current into the ota inputs
iacp 0 bbp dc 0 ac 1
iacn 0 bbn dc 0 ac 1 180

cifp if_p 0 1p
cifn if_n 0 1p
rif if_p if_n 20k

.control
set num_threads=1
save v(if_p) v(if_n)
op
let cm_v = (v(if_p) + v(if_n)) / 2
echo "cm_v = $&cm_v"
ac lin 1 1meg 1meg
let zt_ohm = mag(v(if_p) - v(if_n))
echo "zt_ohm = $&zt_ohm"
.endc
.end
