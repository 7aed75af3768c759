eupra startup: supply ramp, and a start from both outputs at vdd, code 11111, lo held
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

* lo held in one phase and code 11111, both following the supply
xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ 0 vdd 0 vdd vdd vdd vdd vdd eupra_drive

* supply: dc for the reference point, a 1 us ramp in the first transient
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* bench switches that hold both outputs at vdd until 100 ns in the second transient
vforce force 0 {vdd}
vhold hold 0 0
sfp if_p force hold 0 swforce
sfn if_n force hold 0 swforce
.model swforce sw vt=0.5 vh=0 ron=1 roff=1e12

.control
set num_threads=1
option klu
save v(if_p) v(if_n) v(vdd)

* unlatched reference: dc operating point at the full supply
op
let ref_p = v(if_p)
let ref_n = v(if_n)
let cm_ref_v = (ref_p + ref_n) / 2
let supply = v(vdd)
set supply = "$&supply"

* supply ramp
tran 5n 12u
let ep = abs(v(if_p) - op1.ref_p)
let en = abs(v(if_n) - op1.ref_n)
let err = (ep + en + abs(ep - en)) / 2
let index = vector(length(err))
let last_out = vecmax((err gt 0.01) * index)
let ts = time[last_out]
let cm_end = (v(if_p)[length(err) - 1] + v(if_n)[length(err) - 1]) / 2

* both outputs forced to vdd, released at 100 ns
alter @vdd[pwl] = [ 0 $supply 1u $supply ]
alter @vhold[pwl] = [ 0 1 100n 1 101n 0 ]
tran 5n 12u
let ep = abs(v(if_p) - op1.ref_p)
let en = abs(v(if_n) - op1.ref_n)
let err = (ep + en + abs(ep - en)) / 2
let index = vector(length(err))
let last_out = vecmax((err gt 0.01) * index)
let ts = time[last_out] - 101n
let cm_end = (v(if_p)[length(err) - 1] + v(if_n)[length(err) - 1]) / 2

* a run whose last point is still outside the band reads as the whole 12 us
setplot const
let settle_ramp = tran1.ts * 1e6
let settle_forced = tran2.ts * 1e6
if settle_forced < 0
  let settle_forced = 0
end
let settle_us = settle_ramp
if settle_forced > settle_ramp
  let settle_us = settle_forced
end
let cm_final_v = tran1.cm_end
if abs(tran2.cm_end - 0.45) > abs(tran1.cm_end - 0.45)
  let cm_final_v = tran2.cm_end
end
let cm_ref_v = op1.cm_ref_v
echo "settle_ramp_us = $&settle_ramp"
echo "settle_forced_us = $&settle_forced"
echo "settle_us = $&settle_us"
echo "cm_ref_v = $&cm_ref_v"
echo "cm_final_v = $&cm_final_v"
.endc
.end
