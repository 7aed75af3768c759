eupra vi_block: v-i stage alone, transconductance and input capacitance at 2.45 GHz
.include $ROOT/cells/eupra_vi.spice

xvi gp gn dp dn gct ib_vi vdd 0 eupra_vi
vdd vdd 0 {vdd}

* bias feed, the 21.0 uA that the channel's bias block sinks from ib_vi at tt (bias_ua of the
* vibias deck)
iib ib_vi 0 21u

* gates about the bias at gct, as the balun's centre tap holds them in the channel
vgate_p gp gct dc 0 ac 0.5
vgate_n gn gct dc 0 ac 0.5 180

* drains at vdd, the load primary's centre tap, and shorted at rf
vdrain_p dp 0 {vdd}
vdrain_n dn 0 {vdd}

.control
set num_threads=1
op
let pair_ma = -1e3 * (i(vdrain_p) + i(vdrain_n)) / 2
let gate_v = v(gct)
echo "pair_ma = $&pair_ma"
echo "gate_v = $&gate_v"

ac lin 1 2.45e9 2.45e9

* currents into the cell, per volt across the gates
let y_in = (i(vgate_n) - i(vgate_p)) / 2 / (v(gp) - v(gn))
let g_m = (i(vdrain_n) - i(vdrain_p)) / (v(gp) - v(gn))
let gm_ms = 1e3 * mag(g_m)
let gm_phase_deg = 180 / pi * cph(g_m)
let cin_ff = 1e15 * imag(y_in) / (2 * pi * 2.45e9)
let gin_ms = 1e3 * real(y_in)
echo "gm_ms = $&gm_ms"
echo "gm_phase_deg = $&gm_phase_deg"
echo "cin_ff = $&cin_ff"
echo "gin_ms = $&gin_ms"
.endc
.end
