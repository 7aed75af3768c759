eupra model: open-circuit impedances of the load transformer
.include $ROOT/cells/eupra.spice

.param c_tune = 0

vdd vdd 0 {vdd}
vss vss 0 0
xload dp dn sp sn vdd vss eupra_load
iprimary dn dp dc 0 ac 1
isecondary sn sp dc 0 ac 0

* secondary closed by the tuning that maximises the primary's parallel resistance
xtuned dp_tuned dn_tuned sp_tuned sn_tuned vdd vss eupra_load
ctune sp_tuned sn_tuned {c_tune}
itest dn_tuned dp_tuned dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.45e9 2.45e9
let z11 = v(dp) - v(dn)
let z21 = v(sp) - v(sn)
let ztuned = v(dp_tuned) - v(dn_tuned)
let z11_re = real(z11)
let z11_im = imag(z11)
let z21_re = real(z21)
let z21_im = imag(z21)
let ztuned_re = real(ztuned)
let ztuned_im = imag(ztuned)
echo "z11_re = $&z11_re"
echo "z11_im = $&z11_im"
echo "z21_re = $&z21_re"
echo "z21_im = $&z21_im"
echo "ztuned_re = $&ztuned_re"
echo "ztuned_im = $&ztuned_im"
alter iprimary ac = 0
alter isecondary ac = 1
ac lin 1 2.45e9 2.45e9
let z22 = v(sp) - v(sn)
let z22_re = real(z22)
let z22_im = imag(z22)
echo "z22_re = $&z22_re"
echo "z22_im = $&z22_im"
.endc
.end
