eupra headroom: saturation margins at the operating point, lo held
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp

xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd 0 eupra
xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd
+ 0 vdd 0 vdd 0 0 0 0 eupra_drive

vdd vdd 0 {vdd}

.control
set num_threads=1
op

* bias block, vds less vdsat of each mirror device
let margin_casc = abs(@m.xdut.xbias.xcasc.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xcasc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_diode = abs(@m.xdut.xbias.xdiode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xdiode.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cascvi = abs(@m.xdut.xbias.xcascvi.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xcascvi.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_mirrorvi = abs(@m.xdut.xbias.xmirrorvi.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmirrorvi.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cascota = abs(@m.xdut.xbias.xcascota.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xcascota.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_mirrorota = abs(@m.xdut.xbias.xmirrorota.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmirrorota.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cascdac = abs(@m.xdut.xbias.xcascdac.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xcascdac.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_mirrordac = abs(@m.xdut.xbias.xmirrordac.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmirrordac.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cascvcm = abs(@m.xdut.xbias.xcascvcm.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xcascvcm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_mirrorvcm = abs(@m.xdut.xbias.xmirrorvcm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmirrorvcm.msky130_fd_pr__nfet_01v8[vdsat])
let margin_sourcediode = abs(@m.xdut.xbias.xsourcediode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xsourcediode.msky130_fd_pr__pfet_01v8[vdsat])
let margin_sourcevcm = abs(@m.xdut.xbias.xsourcevcm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xsourcevcm.msky130_fd_pr__pfet_01v8[vdsat])
let bias_margin_v = margin_casc
let bias_margin_v = (bias_margin_v + margin_diode - abs(bias_margin_v - margin_diode)) / 2
let bias_margin_v = (bias_margin_v + margin_cascvi - abs(bias_margin_v - margin_cascvi)) / 2
let bias_margin_v = (bias_margin_v + margin_mirrorvi - abs(bias_margin_v - margin_mirrorvi)) / 2
let bias_margin_v = (bias_margin_v + margin_cascota - abs(bias_margin_v - margin_cascota)) / 2
let bias_margin_v = (bias_margin_v + margin_mirrorota - abs(bias_margin_v - margin_mirrorota)) / 2
let bias_margin_v = (bias_margin_v + margin_cascdac - abs(bias_margin_v - margin_cascdac)) / 2
let bias_margin_v = (bias_margin_v + margin_mirrordac - abs(bias_margin_v - margin_mirrordac)) / 2
let bias_margin_v = (bias_margin_v + margin_cascvcm - abs(bias_margin_v - margin_cascvcm)) / 2
let bias_margin_v = (bias_margin_v + margin_mirrorvcm - abs(bias_margin_v - margin_mirrorvcm)) / 2
let bias_margin_v = (bias_margin_v + margin_sourcediode - abs(bias_margin_v - margin_sourcediode)) / 2
let bias_margin_v = (bias_margin_v + margin_sourcevcm - abs(bias_margin_v - margin_sourcevcm)) / 2

* The extracted core renumbers its devices, so the core is judged at nets of its own, which
* keep their names on the schematic and the extraction.
let cmfb_sense_vsd = v(xdut.xcore.cmfb_tail_sense) - v(xdut.cmc)
let cmfb_ref_vsd = v(xdut.xcore.cmfb_tail_ref) - v(xdut.xcore.cmfb_ref)
let cmfb_pair_vsd_v = (cmfb_sense_vsd + cmfb_ref_vsd - abs(cmfb_sense_vsd - cmfb_ref_vsd)) / 2
let tail_vsd_v = v(vdd) - v(xdut.xcore.tail_drain)
let tail_cascode_vsd_v = v(xdut.xcore.tail_drain) - v(xdut.xcore.tail)
let pair_p_vsd = v(xdut.xcore.tail) - v(xdut.xcore.first_p)
let pair_n_vsd = v(xdut.xcore.tail) - v(xdut.xcore.first_n)
let input_pair_vsd_v = (pair_p_vsd + pair_n_vsd - abs(pair_p_vsd - pair_n_vsd)) / 2
let load_vds_v = (v(xdut.xcore.first_p) + v(xdut.xcore.first_n) - abs(v(xdut.xcore.first_p) - v(xdut.xcore.first_n))) / 2
let cmc_v = v(xdut.cmc)
let vcm_v = v(xdut.vcm)

echo "casc_margin_v = $&margin_casc"
echo "diode_margin_v = $&margin_diode"
echo "cascvi_margin_v = $&margin_cascvi"
echo "mirrorvi_margin_v = $&margin_mirrorvi"
echo "cascota_margin_v = $&margin_cascota"
echo "mirrorota_margin_v = $&margin_mirrorota"
echo "cascdac_margin_v = $&margin_cascdac"
echo "mirrordac_margin_v = $&margin_mirrordac"
echo "cascvcm_margin_v = $&margin_cascvcm"
echo "mirrorvcm_margin_v = $&margin_mirrorvcm"
echo "sourcediode_margin_v = $&margin_sourcediode"
echo "sourcevcm_margin_v = $&margin_sourcevcm"
echo "bias_margin_v = $&bias_margin_v"
echo "cmfb_pair_vsd_v = $&cmfb_pair_vsd_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "tail_cascode_vsd_v = $&tail_cascode_vsd_v"
echo "input_pair_vsd_v = $&input_pair_vsd_v"
echo "load_vds_v = $&load_vds_v"
echo "cmc_v = $&cmc_v"
echo "vcm_v = $&vcm_v"
.endc
.end
