zcd static offset
* offset sigma: run once per seed (1 to 20) with mos_tt_mismatch in place of mos_tt
* and .option seed=N, because the seed cannot change inside one ngspice run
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
vpa vdd ibsa 0.55
vpb vdd ibsb 0.55
vsel sel 0 0
vxfa xfa 0 0
vxfb xfb 0 0
vxa vxa 0 0.475
vxb vxb 0 0.5

* arm held high keeps the latch transparent, so t follows the threshold inverters
varm arm 0 {vdd}

x1 vxa vxb vzc sel arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd

.control
set num_threads=1
dc vxa 0.455 0.495 0.05m
meas dc vsup find v(vdd) at=0.475
let half = vsup/2
meas dc vtrip when v(x1.t)=$&half rise=1
let offset_mv = (vtrip - 0.475)*1e3
echo "offset_mv $&offset_mv"

* signal-path current with vx at the trip point
alter vxa dc = $&vtrip
op
let ipath = (@n.x1.xta.nsg13_lv_pmos[ids] + @n.x1.xtb.nsg13_lv_pmos[ids] + @n.x1.xt2.nsg13_lv_pmos[ids] + @n.x1.xp3.nsg13_lv_pmos[ids] + @n.x1.xp4.nsg13_lv_pmos[ids])*1e6
echo "supply_ua $&ipath"
.endc
.end
