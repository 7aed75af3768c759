* eupra core: mixer quad, tia and trim dac, drawn as one cell
.include eupra_mixer.spice
.include eupra_ota.spice
.include eupra_cmfb.spice
.include eupra_tiafb.spice
.include eupra_dac.spice

.subckt eupra_core sp sn lop lon bbp bbn mix_p mix_n if_p if_n fb_p fb_n cmc_ota cmc_cmfb
+ vcm ib_ota ib_cmfb ib_dac trim4 trim3 trim2 trim1 trim0 vdd vss

xmixer sp sn lop lon mix_p mix_n bbp bbn vss eupra_mixer

* transresistance amplifier, its two loop breaks brought out as port pairs
xota bbp bbn if_p if_n cmc_ota ib_ota vdd vss eupra_ota
xcmfb if_p if_n vcm cmc_cmfb ib_cmfb vdd vss eupra_cmfb
xtiafb bbp bbn fb_p fb_n vss eupra_tiafb

xdac trim4 trim3 trim2 trim1 trim0 bbp bbn ib_dac vdd vss eupra_dac
.ends eupra_core
