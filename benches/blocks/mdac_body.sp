mdac ideally bootstrapped nmos, on-resistance times width against level
* tt: 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

* gate held exactly vdd above the source, bulk at vss, 1 mV across the channel
vdd vdd 0 {vdd}
vin a 0 0.5
egate g a vdd 0 1
vdrop a b 1m
xm b g a 0 sg13_lv_nmos w=1u l=0.13u

.control
dc vin 0.25 0.75 0.25
let r = 1m/abs(i(vdrop))
let slope = (r[2]/r[0] - 1)/0.5
echo "level ohm_um" > mdac_body.txt
let low = r[0]
let middle = r[1]
let high = r[2]
echo "0.25 $&low" >> mdac_body.txt
echo "0.5 $&middle" >> mdac_body.txt
echo "0.75 $&high" >> mdac_body.txt
echo "slope_per_v $&slope" >> mdac_body.txt
.endc
.end
