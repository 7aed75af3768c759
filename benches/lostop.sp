eupra lostop: both lo inputs low, both high, and the held mixer
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ 0 lo_p_source lo_n_source vdd 0 0 0 0 eupra_drive

vdd vdd 0 {vdd}
vlo_p lo_p_source 0 0
vlo_n lo_n_source 0 0

.control
set num_threads=1
option klu

* both lo inputs low
op
let cm = (v(if_p) + v(if_n)) / 2
let diff = v(if_p) - v(if_n)
let gate_p = v(xdut.lop)
let gate_n = v(xdut.lon)
let supply = v(vdd)

* both high
alter vlo_p dc = $&supply
alter vlo_n dc = $&supply
op
let cm = (v(if_p) + v(if_n)) / 2
let diff = v(if_p) - v(if_n)
let gate_p = v(xdut.lop)
let gate_n = v(xdut.lon)

* held mixer, lo_p high
alter vlo_n dc = 0
op
let cm = (v(if_p) + v(if_n)) / 2
let diff = v(if_p) - v(if_n)

setplot const
let cm_v = op1.cm
let cm_high_v = op2.cm
let shift_mv = 1e3 * abs(op1.diff - op3.diff)
let shift_high_mv = 1e3 * abs(op2.diff - op3.diff)
let gate_low_v = op1.gate_p
if op1.gate_n > op1.gate_p
  let gate_low_v = op1.gate_n
end
let gate_high_v = op2.gate_p
if op2.gate_n > op2.gate_p
  let gate_high_v = op2.gate_n
end
let offset_held_mv = 1e3 * op3.diff
let cm_held_v = op3.cm
echo "cm_v = $&cm_v"
echo "cm_high_v = $&cm_high_v"
echo "shift_mv = $&shift_mv"
echo "shift_high_mv = $&shift_high_mv"
echo "gate_low_v = $&gate_low_v"
echo "gate_high_v = $&gate_high_v"
echo "offset_held_mv = $&offset_held_mv"
echo "cm_held_v = $&cm_held_v"
.endc
.end
