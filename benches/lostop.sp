eupra lostop: both lo inputs low, against the held mixer, and the held output common mode
.include $ROOT/cells/eupra.spice

xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iib vref ibias 20u
rib vref ibias 1meg
rrf rf_in 0 50

vlop lo_p_src 0 0
vlon lo_n_src 0 0
rlop lo_p_src lo_p 100
rlon lo_n_src lo_n 100

vt4 t4 0 {vdd}
rt4 t4 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

cifp if_p 0 1p
cifn if_n 0 1p
rif if_p if_n 20k

.control
set num_threads=1

* both lo inputs low
op
let cm = (v(if_p) + v(if_n)) / 2
let diff_stop = v(if_p) - v(if_n)
let gate_p = v(xdut.lop)
let gate_n = v(xdut.lon)
let supply = v(vdd)

* held mixer, lo_p high
alter vlop dc = $&supply
op
let diff_held = v(if_p) - v(if_n)
let cm_held = (v(if_p) + v(if_n)) / 2

setplot const
let cm_v = op1.cm
let shift_mv = 1e3 * abs(op1.diff_stop - op2.diff_held)
let gate_max_v = op1.gate_p
if op1.gate_n > op1.gate_p
  let gate_max_v = op1.gate_n
end
let offset_held_mv = 1e3 * op2.diff_held
let cm_held_v = op2.cm_held
echo "cm_v = $&cm_v"
echo "shift_mv = $&shift_mv"
echo "gate_max_v = $&gate_max_v"
echo "offset_held_mv = $&offset_held_mv"
echo "cm_held_v = $&cm_held_v"
.endc
.end
