eupra model: held-mixer transresistance, feedback, ota, switch and trim dac
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

vdd vdd 0 {vdd}
vss vss 0 0
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ 0 lo_p_source 0 code4 code3 code2 code1 code0 eupra_drive
vlo lo_p_source 0 {vdd}
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* the channel's leaves, lo_p held high; each feedback strap closes through a current sense
xbalun rf_in gp gn gct vss eupra_balun
xvi gp gn dp dn gct ib_vi vdd vss eupra_vi
xload dp dn sp sn vdd vss eupra_load
xlobuf lo_p lo_n lop lon vdd vss eupra_lobuf
xcore sp sn lop lon bbp bbn mix_p mix_n if_p if_n fb_p fb_n cmc cmc
+ vcm ib_ota ib_cmfb ib_dac trim4 trim3 trim2 trim1 trim0 vdd vss eupra_core
xbias ibias vcm ib_vi ib_ota ib_cmfb ib_dac vdd vss eupra_bias
vstrap_p if_p fb_p 0
vstrap_n if_n fb_n 0

iin bbn bbp dc 0 ac 0
* if tone for the describing function, each amplitude step on a zero crossing of the tone
vamplitude amplitude 0 pwl(0 20u 1.22449u 20u 1.22549u 26.28u 2.44898u 26.28u 2.44998u 34.52u
+ 3.67347u 34.52u 3.67447u 45.36u 4.89796u 45.36u 4.89896u 59.59u 6.12245u 59.59u 6.12345u 78.3u
+ 7.34694u 78.3u 7.34794u 102.9u 8.57143u 102.9u 8.57243u 135.2u 9.79592u 135.2u 9.79692u 177.6u
+ 11.0204u 177.6u 11.0214u 233.3u 12.2449u 233.3u 12.2459u 306.5u 13.4694u 306.5u 13.4704u 402.7u
+ 14.6939u 402.7u 14.6949u 529.1u 15.9184u 529.1u 15.9194u 695.2u 17.1429u 695.2u 17.1439u 913.4u
+ 18.3673u 913.4u 18.3683u 1200u 19.5918u 1200u)
btone bbn bbp i = v(amplitude) * sin(2 * pi * 2.45e6 * time)
iprobe 0 mix_p dc 0 ac 0

.control
set num_threads=1
save all

* if tone at sixteen amplitudes, three periods each; the bench reads the last two of each
tran 5n 19.592u
linearize v(if_p) v(if_n) v(amplitude)
let v_out = v(if_p) - v(if_n)
wrdata model_tia_tone.dat v_out v(amplitude)

* small signal
alter iin ac = 1
ac dec 20 100k 200meg
let vin = v(bbp) - v(bbn)
let vout = v(if_p) - v(if_n)
let zt = vout
let yf = i(vstrap_n) / (v(fb_n) - v(bbp))
let yin = (1 + i(vstrap_n)) / vin
let gain = vout / vin
let zt_mag = mag(zt)
let zin_re = real(vin)
let rf = 1 / real(yf)
let cf = imag(yf) / (2 * pi * real(frequency))
let cin = imag(yin) / (2 * pi * real(frequency))
let gbw = mag(gain) * real(frequency)
wrdata model_zt.dat zt_mag
meas ac zt_ohm find zt_mag at=100k
meas ac zin_ohm find zin_re at=100k
meas ac rf_ohm find rf at=1meg
meas ac cf_f find cf at=10meg
meas ac cin_f find cin at=10meg
meas ac gbw_hz find gbw at=20meg

* one switch, lo_p high
alter iin ac = 0
alter iprobe ac = 1m
ac lin 1 1meg 1meg
let rswitch = abs(real(v(mix_p) - v(bbp)) / 1m)
echo "ron_ohm = $&rswitch"

* trim dac at three codes and three temperatures
op
let supply_v = v(vdd)
set supply = "$&supply_v"
foreach temperature -40 27 125
  option temp = $temperature
  alter vcode4 dc = 0
  op
  let output = v(if_p) - v(if_n)
  set low = "$&output"
  alter vcode4 dc = $supply
  op
  let output = v(if_p) - v(if_n)
  set half = "$&output"
  alter vcode3 dc = $supply
  alter vcode2 dc = $supply
  alter vcode1 dc = $supply
  alter vcode0 dc = $supply
  op
  let output = v(if_p) - v(if_n)
  set high = "$&output"
  alter vcode3 dc = 0
  alter vcode2 dc = 0
  alter vcode1 dc = 0
  alter vcode0 dc = 0
  let step = 1e3 * (($high) - ($low)) / 31
  let half_mv = 1e3 * ($half)
  echo "dac_temp = $temperature"
  echo "dac_step_mv = $&step"
  echo "dac_half_mv = $&half_mv"
end
.endc
.end
