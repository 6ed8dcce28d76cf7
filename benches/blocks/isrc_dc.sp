Current source output current against code and output level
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
set num_threads=1
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
destroy op1
* per code: current at 0.25 and 0.76 V, its error against 33.3 uA + 8 uA a code at 0.25 V,
* and its change from 0.25 to 0.76 V
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  alter vt0 dc = b0 * $vhigh
  alter vt1 dc = b1 * $vhigh
  alter vt2 dc = b2 * $vhigh
  alter vt3 dc = b3 * $vhigh
  dc vout 0.25 0.76 0.01
  let iout = 1e6 * i(vsense)
  let ilow = iout[0]
  let ihigh = iout[length(iout) - 1]
  let ideal = 33.3333 + 8 * $code
  let error_pct = 100 * (ilow / ideal - 1)
  let droop_pct = 100 * (ihigh / ilow - 1)
  echo "i025_ua_code$code = $&ilow"
  echo "i076_ua_code$code = $&ihigh"
  echo "error_pct_code$code = $&error_pct"
  echo "droop_pct_code$code = $&droop_pct"
  destroy dc1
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
echo "supply_ua = $&isupply"
echo "out_ua = $&iout"
destroy op1

* operating point at code 15, out = 0.76 V
alter vt0 dc = $vhigh
alter vt1 dc = $vhigh
alter vt2 dc = $vhigh
alter vt3 dc = $vhigh
alter vout dc = 0.76
op
let vg = v(xdut.vg)
let ar = v(xdut.ar)
let vib = v(ib)
let va = v(xdut.a)
let vs = v(xdut.s)
let m40_vds = @n.xdut.xm40.nsg13_lv_pmos[vds]
let m40_vdss = @n.xdut.xm40.nsg13_lv_pmos[vdss]
let mc_vds = @n.xdut.xmc.nsg13_lv_pmos[vds]
let mc_vdss = @n.xdut.xmc.nsg13_lv_pmos[vdss]
let mr_vds = @n.xdut.xmr.nsg13_lv_pmos[vds]
let mr_gm = @n.xdut.xmr.nsg13_lv_pmos[gm]
let mr_ids = @n.xdut.xmr.nsg13_lv_pmos[ids]
echo "op15_vg = $&vg"
echo "op15_ar = $&ar"
echo "op15_ib = $&vib"
echo "op15_a = $&va"
echo "op15_s = $&vs"
echo "op15_m40_vds = $&m40_vds"
echo "op15_m40_vdss = $&m40_vdss"
echo "op15_mc_vds = $&mc_vds"
echo "op15_mc_vdss = $&mc_vdss"
echo "op15_mr_vds = $&mr_vds"
echo "op15_mr_gm = $&mr_gm"
echo "op15_mr_ids = $&mr_ids"
.endc
.end
