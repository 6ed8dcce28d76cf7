zcd_delay: onez_zcd delay from vxa crossing vzc to the falling edge of ena, 20 V/us ramp

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias 0 10meg
vzc vzc 0 0.475
visa ibsa_m ibsa 0
vpa vdd ibsa_m 0.55
visb ibsb_m ibsb 0
vpb vdd ibsb_m 0.55

* control edges through kit inverters at 1 ns
vsel_in sel_in 0 pwl(0 {vdd} 1n {vdd} 1.15n 0)
varm_in arm_in 0 pwl(0 0 1n 0 1.15n {vdd} 10n {vdd} 10.15n 0)
vxfa_in xfa_in 0 pwl(0 {vdd} 1n {vdd} 1.15n 0 11n 0 11.15n {vdd})
vxfb_in xfb_in 0 {vdd}
xd1 sel_n sel_in vdd vss sg13g2_inv_1
xd2 sel sel_n vdd vss sg13g2_inv_2
xd3 arm_n arm_in vdd vss sg13g2_inv_1
xd4 arm arm_n vdd vss sg13g2_inv_2
xd5 xfa_n xfa_in vdd vss sg13g2_inv_1
xd6 xfa xfa_n vdd vss sg13g2_inv_2
xd7 xfb xfb_in vdd vss sg13g2_inv_2

* summing node a: 1.05 pF, preset 0.1 V below vzc, then ramped by a current that follows ena 150 ps late
cxa vxa 0 1.05p
vrst_a rst_a 0 pwl(0 0.5 4n 0.5 5n 0.375)
srst_a vxa rst_a ctl_a 0 swres
vctl_a ctl_a 0 pwl(0 1 7n 1 7.1n 0)
.model swres sw vt=0.5 vh=0.1 ron=100 roff=1e12
eena ena_buf 0 ena 0 1
tena ena_buf 0 ena_dly 0 z0=1k td=150p
rena ena_dly 0 1k
bramp 0 vxa i=20e6*1.05e-12*0.5*(1+tanh(20*(v(ena_dly)-{vdd}/2)))

* summing node b floats at vcm
cxb vxb 0 1.05p
srst_b vxb vcm ctl_b 0 swres
vctl_b ctl_b 0 pwl(0 1 0.5n 1 0.6n 0)
vcm vcm 0 0.50

* both offset stores idle
* the holds start at vcm, where a store with no offset to cancel leaves them. Left to leakage, a hold
* settles near 0.7 V, which steers its auxiliary pair fully and moves the trip point by about 8 mV, and
* at ss_cold the operating point then failed.
vsta sta 0 0
vstb stb 0 0
.ic v(x1.ha)=0.5 v(x1.hb)=0.5

x1 vxa vxb vzc vcm sel sta stb arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd
cena ena 0 30f
cenab enab 0 30f
cenb enb 0 30f
cenbb enbb 0 30f
ctrip trip 0 10f

.control
set num_threads=1
save v(vxa) v(ena) v(vdd)
* without the 20 ps step limit, ss_cold stopped at the end time with "timestep too small"
tran 5p 26n 0 20p
meas tran tx when v(vxa)=0.475 rise=1 from=8n
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran ten when v(ena)=$&half fall=1 from=11.5n
let td_ns = (ten - tx)*1e9
print td_ns
.endc
.end
