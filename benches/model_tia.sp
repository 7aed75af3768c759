eupra model: held-mixer transresistance, feedback, ota, switch and trim dac
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp
.include $ROOT/benches/model_held.sp

iin bbn bbp dc 0 ac 0
iprobe 0 mix_p dc 0 ac 0

.control
set num_threads=1
save all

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
