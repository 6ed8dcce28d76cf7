isrc_dc: output current against code and output level
* tt: 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include /work/main/spice/onez_isrc.sp
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref ib 0 10u
ven en 0 {vdd}
venb enb 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
xdut ib out en enb t0 t1 t2 t3 vdd 0 onez_isrc
vsense out load 0
vout load 0 0.5

.control
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
destroy op1
echo "code i025_ua i076_ua ideal_ua error_pct droop_pct"
let code = 0
while code < 16
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  alter vt0 dc = b0 * $vhigh
  alter vt1 dc = b1 * $vhigh
  alter vt2 dc = b2 * $vhigh
  alter vt3 dc = b3 * $vhigh
  dc vout 0.25 0.76 0.01
  let iout = 1e6 * i(vsense)
  let ilow = iout[0]
  let ihigh = iout[length(iout) - 1]
  let ideal = 50 + 5.3333 * code
  let error_pct = 100 * (ilow / ideal - 1)
  let droop_pct = 100 * (ihigh / ilow - 1)
  echo "$&code $&ilow $&ihigh $&ideal $&error_pct $&droop_pct"
  destroy dc1
  let code = code + 1
end

* supply current at code 7, out = 0.5 V, reference branch included
alter vt0 dc = $vhigh
alter vt1 dc = $vhigh
alter vt2 dc = $vhigh
alter vt3 dc = 0
alter vout dc = 0.5
op
let isupply = -1e6 * i(vdd)
let iout = 1e6 * i(vsense)
echo "supply_ua $&isupply out_ua $&iout"
destroy op1

* operating point at code 15, out = 0.76 V
alter vt0 dc = $vhigh
alter vt1 dc = $vhigh
alter vt2 dc = $vhigh
alter vt3 dc = $vhigh
alter vout dc = 0.76
op
print v(vdd) v(xdut.vg) v(xdut.ar) v(ib) v(xdut.a) v(xdut.s) v(out)
print @n.xdut.xm50.nsg13_lv_pmos[vds] @n.xdut.xm50.nsg13_lv_pmos[vdss] @n.xdut.xmc.nsg13_lv_pmos[vds] @n.xdut.xmc.nsg13_lv_pmos[vdss] @n.xdut.xmr.nsg13_lv_pmos[vds] @n.xdut.xmr.nsg13_lv_pmos[gm] @n.xdut.xmr.nsg13_lv_pmos[ids]
.endc
.end
