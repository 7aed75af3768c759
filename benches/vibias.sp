eupra vibias: v-i pair current against its replica, lo held
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ 0 vdd 0 vdd 0 0 0 0 eupra_drive

vdd vdd 0 {vdd}

.control
set num_threads=1
op

* pair current a side, through the load primary's winding loss
let pair_p = -@r.xdut.xload.rpa[i]
let pair_n = @r.xdut.xload.rpb[i]

* replica current
* The v-i stage is simulated from its schematic in the channel, so its devices keep their names.
let replica = @m.xdut.xvi.xm5.msky130_fd_pr__nfet_01v8[id]

* drawn ratio 8, the pair's 48 fingers over the replica's 6
let pair_ma = 1e3 * (pair_p + pair_n) / 2
let pair_p_ma = 1e3 * pair_p
let pair_n_ma = 1e3 * pair_n
let replica_ua = 1e6 * replica
let ratio_error_pct = 100 * ((pair_p + pair_n) / 2 / replica / 8 - 1)

* drain and gate voltages, and the feed's vds less vdsat
let pair_vds_v = (v(xdut.xvi.cp) + v(xdut.xvi.cn)) / 2
let replica_vds_v = v(xdut.xvi.replica_drain)
let gate_v = v(xdut.gct)
let cascode_gate_v = v(xdut.xvi.casc)
let feed_margin_v = abs(@m.xdut.xvi.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvi.xm7.msky130_fd_pr__pfet_01v8[vdsat])

echo "pair_ma = $&pair_ma"
echo "pair_p_ma = $&pair_p_ma"
echo "pair_n_ma = $&pair_n_ma"
echo "replica_ua = $&replica_ua"
echo "ratio_error_pct = $&ratio_error_pct"
echo "pair_vds_v = $&pair_vds_v"
echo "replica_vds_v = $&replica_vds_v"
echo "gate_v = $&gate_v"
echo "cascode_gate_v = $&cascode_gate_v"
echo "feed_margin_v = $&feed_margin_v"
.endc
.end
