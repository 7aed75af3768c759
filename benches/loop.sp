eupra tia loop gains, differential and common mode, held mixer
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

* rf port at rest, lo held in one phase, code 10000
vdd vdd 0 {vdd}
vss vss 0 0
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ 0 vdd 0 vdd 0 0 0 0 eupra_drive

* the channel's leaves, connected as in the eupra subcircuit but for the two straps
xbalun rf_in gp gn gct vss eupra_balun
xvi gp gn dp dn gct ib_vi vdd vss eupra_vi
xload dp dn sp sn vdd vss eupra_load
xlobuf lo_p lo_n lop lon vdd vss eupra_lobuf
xcore sp sn lop lon bbp bbn mix_p mix_n if_p if_n fb_p fb_n cmc_ota cmc_cmfb
+ vcm ib_ota ib_dac trim4 trim3 trim2 trim1 trim0 vdd vss eupra_core
xbias ibias vcm ib_vi ib_ota ib_dac vdd vss eupra_bias

* Each loop is broken by Middlebrook double injection: a series voltage source and a shunt
* current source at the break, one run each, so the dc point and the loading stay intact.
vinjp fb_p if_p dc 0 ac 0.5
vinjn fb_n if_n dc 0 ac 0.5 180
iinjp 0 fb_p dc 0 ac 0
iinjn 0 fb_n dc 0 ac 0
vinjc cmc_ota cmc_cmfb dc 0 ac 0
iinjc 0 cmc_ota dc 0 ac 0

.control
set num_threads=1
option klu
save v(if_p) v(if_n) v(fb_p) v(fb_n) v(cmc_ota) v(cmc_cmfb) i(vinjp) i(vinjn) i(vinjc)

* operating point
op
let if_cm_v = (v(if_p) + v(if_n)) / 2

* differential, voltage then current
ac dec 40 1k 10g
let tv = -(v(if_p) - v(if_n)) / (v(fb_p) - v(fb_n))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 1k 10g
let ia = i(vinjp) - i(vinjn)
let ti = ia / (1 - ia)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = mag(t)
let tph = cph(t) * 180 / pi
meas ac dm_fu_hz when tmag=1 fall=1
meas ac dm_ph find tph when tmag=1 fall=1
let dm_dc_db = db(tmag[0])
let turns = floor((tph[0] + 180) / 360)
let pm_dm_deg = 180 + dm_ph - 360 * turns
* A loop whose gain is negative at dc feeds back positively and has no margin, so its sign is
* printed as a figure of its own and its margin as 0.
let dm_feedback_sign = 1
if abs(tph[0] - 360 * turns) > 90
  let pm_dm_deg = 0
  let dm_feedback_sign = -1
end

* common mode, voltage then current
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 40 1k 10g
let tv = -v(cmc_cmfb) / v(cmc_ota)
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 40 1k 10g
let ia = i(vinjc)
let ti = ia / (1 - ia)
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tmag = mag(t)
let tph = cph(t) * 180 / pi
meas ac cm_fu_hz when tmag=1 fall=1
meas ac cm_ph find tph when tmag=1 fall=1
let cm_dc_db = db(tmag[0])
let turns = floor((tph[0] + 180) / 360)
let pm_cm_deg = 180 + cm_ph - 360 * turns
let cm_feedback_sign = 1
if abs(tph[0] - 360 * turns) > 90
  let pm_cm_deg = 0
  let cm_feedback_sign = -1
end

let dm_fu_mhz = ac2.dm_fu_hz / 1e6
let cm_fu_mhz = cm_fu_hz / 1e6
echo "pm_dm_deg = $&ac2.pm_dm_deg"
echo "dm_fu_mhz = $&dm_fu_mhz"
echo "dm_dc_db = $&ac2.dm_dc_db"
echo "dm_feedback_sign = $&ac2.dm_feedback_sign"
echo "pm_cm_deg = $&pm_cm_deg"
echo "cm_fu_mhz = $&cm_fu_mhz"
echo "if_cm_v = $&op1.if_cm_v"
echo "cm_dc_db = $&cm_dc_db"
echo "cm_feedback_sign = $&cm_feedback_sign"
.endc
.end
