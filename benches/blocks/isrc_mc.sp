isrc_mc: output current with device mismatch, code 8, out at 0.5 V
* tt: 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
* one sample per run, seeds 1 to 20
.option seed=1

.include /work/main/spice/onez_isrc.sp
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref ib 0 10u
ven en 0 {vdd}
venb enb 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
xdut ib out en enb t0 t1 t2 t3 vdd 0 onez_isrc
vsense out load 0
vout load 0 0.5

.control
op
let iout = 1e6 * i(vsense)
echo "iout_ua $&iout"
.endc
.end
