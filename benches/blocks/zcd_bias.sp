zcd bias outputs against pin voltage
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include /work/main/spice/onez_zcd.sp

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias 0 10meg
vzc vzc 0 0.475
vpin pin 0 0.6
visa pin ibsa 0
visb pin ibsb 0
vsel sel 0 0
varm arm 0 0
vxfa xfa 0 0
vxfb xfb 0 0
vxa vxa 0 0.475
vxb vxb 0 0.5

x1 vxa vxb vzc sel arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd

.control
set num_threads=1
op
let ipre = (@n.x1.xta.nsg13_lv_pmos[ids] + @n.x1.xtb.nsg13_lv_pmos[ids] + @n.x1.xt2.nsg13_lv_pmos[ids])*1e6
echo "tails_ua $&ipre"
let top = v(vdd) - 0.3
dc vpin 0.39 $&top 0.01
let ia = i(visa)*1e6
let ib = i(visb)*1e6
meas dc ia_lo find ia at=0.39
meas dc ib_lo find ib at=0.39
meas dc ia_max max ia
meas dc ia_min min ia
meas dc ib_max max ib
meas dc ib_min min ib
let spread_a = (ia_max - ia_min)/ia_lo*100
let spread_b = (ib_max - ib_min)/ib_lo*100
echo "ibsa_ua $&ia_lo spread_pct $&spread_a"
echo "ibsb_ua $&ib_lo spread_pct $&spread_b"
.endc
.end
