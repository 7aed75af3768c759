eupra noise, if side: held mixer and tia at 1 mhz
* the leaves as in the channel, with a source in series with the ota's positive input

.param dtemp_source = 0

xbalun rf_in gp gn gct 0 eupra_balun
xvi gp gn dp dn gct ib_vi vdd 0 eupra_vi
xload dp dn sp sn vdd 0 eupra_load
xlobuf lo_p lo_n lop lon vdd 0 eupra_lobuf
xmixer sp sn lop lon bbp bbn 0 eupra_mixer
vnin bbp bbp_ota dc 0 ac 1
xota bbp_ota bbn if_p if_n cmc ib_ota vdd 0 eupra_ota
xcmfb if_p if_n vcm cmc ib_cmfb vdd 0 eupra_cmfb
xtiafb bbp bbn if_p if_n 0 eupra_tiafb
xdac trim4 trim3 trim2 trim1 trim0 bbp bbn ib_dac vdd 0 eupra_dac
xbias ibias vcm ib_vi ib_ota ib_cmfb ib_dac vdd 0 eupra_bias

* port drive, lo held in one phase
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iib vref ibias 20u
rib vref ibias 1meg
vrf rf_src 0 dc 0
rrf rf_src rf_in 50 dtemp={dtemp_source}
rlop vdd lo_p 100
rlon 0 lo_n 100
rt4 vdd trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
cifp if_p 0 1p
cifn if_n 0 1p
rif if_p if_n 20k

* loop current into bbp, out of bbn, for the transresistance
iacp 0 bbp dc 0 ac 0
iacn bbn 0 dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
op
let vbb = (v(bbp) + v(bbn)) / 2
echo "vbb_v = $&vbb"
noise v(if_p,if_n) vnin lin 2 1e6 1.01e6 1
setplot noise1
write noise_if.raw
alter @vnin[acmag] = 0
alter @iacp[acmag] = 1
alter @iacn[acmag] = 1
ac lin 3 1e6 1.02e6
let zt = mag(v(if_p) - v(if_n))
let zt_1mhz = mean(zt)
echo "zt_ohm = $&zt_1mhz"
.endc
.end
