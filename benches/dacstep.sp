eupra dacstep: differential output at each of the 32 trim codes, mixer held with lo_p high
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

* rf port at rest, lo held in one phase
vdd vdd 0 {vdd}
xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ 0 vdd 0 code4 code3 code2 code1 code0 eupra_drive

* code pins
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* Codes start far off and alternate in sign, so a code whose op failed reads as a step far
* outside any limit.
setplot const
let out = 1e30 * (1 - 2 * (vector(32) % 2))
let code = 0
while code < 32
  let level4 = $supply * (floor(code / 16) % 2)
  let level3 = $supply * (floor(code / 8) % 2)
  let level2 = $supply * (floor(code / 4) % 2)
  let level1 = $supply * (floor(code / 2) % 2)
  let level0 = $supply * (code % 2)
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0

  * old plots go first, so that a failed op cannot leave a stale output
  destroy all
  op
  let const.out[code] = v(if_p) - v(if_n)
  setplot const
  let code = code + 1
end

* steps, and the code where the worst one starts
let steps = 1e3 * (out[1,31] - out[0,30])
let departure = abs(steps - 1.5)
let step_error_mv = vecmax(departure)
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let worst_step_code = -1
let index = 30
while index >= 0
  if departure[index] >= step_error_mv
    let worst_step_code = index
  end
  let index = index - 1
end
let offset_midscale_mv = 1e3 * out[16]
echo "step_error_mv = $&step_error_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "worst_step_code = $&worst_step_code"
echo "offset_midscale_mv = $&offset_midscale_mv"
.endc
.end
