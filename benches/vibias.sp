eupra vibias: v-i pair current against its replica, front end and bias alone
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

vdd vdd 0 {vdd}
vss vss 0 0

* the drive's if loads go to ground, because no core holds their dc here
xdrive rf_in lo_p lo_n 0 0 ibias trim4 trim3 trim2 trim1 trim0 vdd
+ 0 vdd 0 vdd 0 0 0 0 eupra_drive

* the channel's blocks that set the v-i stage's dc, joined as in the channel
* The core and lobuf carry no dc to or from them, and the bias block's other sinks draw from vdd
* as the core's diodes do.
xbalun rf_in gp gn gct vss eupra_balun
xvi gp gn dp dn gct ib_vi_pin vdd_pin vss eupra_vi
xload dp dn sp sn vdd vss eupra_load
xbias ibias vcm ib_vi ib_ota ib_dac vdd vss eupra_bias
vsink_ota vdd ib_ota 0
vsink_dac vdd ib_dac 0

* senses at the v-i stage's supply and bias pins
* The pair's drains return through the load, so the supply pin carries the bias diode and the
* replica stack's feed alone, and the feed's current is the replica's.
vsense_vdd vdd vdd_pin 0
vsense_bias ib_vi_pin ib_vi 0

* copies of the feed's two outputs (xm7 and xm9) at their own terminal voltages
* They give the vdsat that no port shows, and must be resized with the cell.
ecopy_bias copy_bias 0 ib_vi_pin 0 1
ecopy_casc copy_casc 0 xvi.casc 0 1
ecopy_gct copy_gct 0 gct 0 1
xcopy_casc copy_casc copy_bias vdd vdd sky130_fd_pr__pfet_01v8 w=232 l=1 nf=29 ad=34.8 as=34.8 pd=248.7 ps=248.7
xcopy_gct copy_gct copy_bias vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=1 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9

.control
set num_threads=1
op

* pair current a side, through the load primary's winding loss
let pair_p = -@r.xload.rpa[i]
let pair_n = @r.xload.rpb[i]

* replica current, the feed's, from the pins
let replica = i(vsense_vdd) - i(vsense_bias)

* The copies must carry the feed's own current, or their vdsat is another device's: a cell
* resized without them stops the run here.
let copy_error_pct = 100 * ((i(ecopy_casc) + i(ecopy_gct)) / replica - 1)
echo "copy_error_pct = $&copy_error_pct"
if abs(copy_error_pct) > 0.5
  echo "the copies of xm7 and xm9 differ from the cell's feed"
  quit 1
end

* drawn ratio 8, the pair's 48 fingers over the replica's 6
let pair_ma = 1e3 * (pair_p + pair_n) / 2
let pair_p_ma = 1e3 * pair_p
let pair_n_ma = 1e3 * pair_n
let replica_ua = 1e6 * replica
let bias_ua = 1e6 * i(vsense_bias)
let ratio_error_pct = 100 * ((pair_p + pair_n) / 2 / replica / 8 - 1)

* drain and gate voltages, and the feed's vds less vdsat
let pair_vds_v = (v(xvi.cp) + v(xvi.cn)) / 2
let replica_vds_v = v(xvi.replica_drain)
let gate_v = v(gct)
let cascode_gate_v = v(xvi.casc)
let feed_margin_v = abs(@m.xcopy_casc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcopy_casc.msky130_fd_pr__pfet_01v8[vdsat])

echo "pair_ma = $&pair_ma"
echo "pair_p_ma = $&pair_p_ma"
echo "pair_n_ma = $&pair_n_ma"
echo "replica_ua = $&replica_ua"
echo "bias_ua = $&bias_ua"
echo "ratio_error_pct = $&ratio_error_pct"
echo "pair_vds_v = $&pair_vds_v"
echo "replica_vds_v = $&replica_vds_v"
echo "gate_v = $&gate_v"
echo "cascode_gate_v = $&cascode_gate_v"
echo "feed_margin_v = $&feed_margin_v"
.endc
.end
