onez_zcd delay against the depth and length of the ramp before the crossing
* vx waits about 6 ns at its preset below vzc, then ramps at one slope as a transfer does at the
* summing node (22.7 V/us at tt in the stage bench), so the ramp before the crossing lasts start/slope

.param slope=23e6 vstart=0.1 cvx=1.05p
.option method=gear reltol=1e-4 rshunt=1e10

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias 0 10meg
vzcs vzcs 0 0.475
rzc vzcs vzc 200
vcms vcms 0 0.5
rcm vcms vcm 50
vpa vdd ibsa 0.55
vpb vdd ibsb 0.55

* a stores until 1 ns, then is armed and transfers from 11 ns
vsel sel 0 0
vsta_in sta_in 0 pwl(0 {vdd} 1n {vdd} 1.15n 0)
varm_in arm_in 0 pwl(0 0 1n 0 1.15n {vdd} 10n {vdd} 10.15n 0)
vxfa_in xfa_in 0 pwl(0 0 11n 0 11.15n {vdd})
vxfb xfb 0 {vdd}
vstb stb 0 0
xd3 arm_n arm_in vdd vss sg13g2_inv_1
xd4 arm arm_n vdd vss sg13g2_inv_2
xd5 xfa_n xfa_in vdd vss sg13g2_inv_1
xd6 xfa xfa_n vdd vss sg13g2_inv_2
xd8 sta_n sta_in vdd vss sg13g2_inv_1
xd9 sta sta_n vdd vss sg13g2_inv_2

* summing node a: on vcm through the store, preset below vzc from 5 ns, ramped by a current that
* follows ena 150 ps late
cxa vxa 0 {cvx}
vrst_a rst_a 0 pwl(0 0.5 4n 0.5 5n {0.475-vstart})
srst_a vxa rst_a ctl_a 0 swres
vctl_a ctl_a 0 pwl(0 1 7n 1 7.1n 0)
.model swres sw vt=0.5 vh=0.1 ron=100 roff=1e12
eena ena_buf 0 ena 0 1
tena ena_buf 0 ena_dly 0 z0=1k td=150p
rena ena_dly 0 1k
bramp 0 vxa i={slope*cvx}*0.5*(1+tanh(20*(v(ena_dly)-{vdd}/2)))
cxb vxb 0 {cvx}
rxb vxb vcm 1k

x1 vxa vxb vzc vcm sel sta stb arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd
cena ena 0 30f
cenab enab 0 30f
cenb enb 0 30f
cenbb enbb 0 30f
ctrip trip 0 10f
.ic v(x1.hb)=0.5

.control
set num_threads=1
save v(vxa) v(vzc) v(ena) v(vdd)

* the first start is shallower than any transfer reaches and is printed only
let delays = vector(5)
let index = 0
foreach vs 0.02 0.05 0.1 0.2 0.35
  alterparam vstart=$vs
  reset
  tran 5p 32n
  meas tran vsup find v(vdd) at=1n
  let half = vsup/2
  meas tran tx when v(vxa)=0.475 rise=1 from=8n
  meas tran ten when v(ena)=$&half fall=1 from=11.5n
  let delay = (ten - tx)*1e12
  let delays[index] = delay
  echo "start $vs delay_ps $&delay"
  let index = index + 1
end

let delay_shallow_ps = delays[0]
let delay_short_ps = delays[1]
let delay_long_ps = delays[4]
let part = delays[1,4]
let spread_ps = vecmax(part) - vecmin(part)
echo "delay_shallow_ps = $&delay_shallow_ps"
echo "delay_short_ps = $&delay_short_ps"
echo "delay_long_ps = $&delay_long_ps"
echo "spread_ps = $&spread_ps"
.endc
.end
