* eupra core: mixer quad, tia and trim dac, drawn as one cell
.include eupra_mixer.spice
.include eupra_ota.spice
.include eupra_cmfb.spice
.include eupra_tiafb.spice
.include eupra_dac.spice

.subckt eupra_core sp sn lop lon bbp bbn mix_p mix_n if_p if_n fb_p fb_n cmc_ota cmc_cmfb
+ vcm ib_ota ib_dac trim4 trim3 trim2 trim1 trim0 vdd vss

xmixer sp sn lop lon mix_p mix_n bbp bbn vss eupra_mixer

* transresistance amplifier, its two loop breaks brought out as port pairs
* the nets that benches probe are brought out of the ota and cmfb, so that they keep one name
* on the schematic and the extraction
xota bbp bbn if_p if_n cmc_ota ib_ota tail_drain tail first_p first_n vdd vss eupra_ota
xcmfb if_p if_n vcm cmc_cmfb ib_ota cmfb_tail_sense cmfb_tail_ref cmfb_ref vdd vss eupra_cmfb
xtiafb bbp bbn fb_p fb_n vss eupra_tiafb

xdac trim4 trim3 trim2 trim1 trim0 bbp bbn ib_dac vdd vss eupra_dac
.ends eupra_core
