zcd transient: delay after a store of pair a, ramp-start dependence, and the step of a released vx

.param slope=20e6 vstart=0.1 cvx=1.05p bfirst=0
.option method=gear reltol=1e-4 rshunt=1e10

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias 0 10meg
vzc vzc 0 0.475
vcms vcms 0 0.5
rcm vcms vcm 50
visa ibsa_m ibsa 0
vpa vdd ibsa_m 0.55
visb ibsb_m ibsb 0
vpb vdd ibsb_m 0.55

* control edges through kit inverters at 1 ns
* bfirst=0: a store of pair a ends at 1 ns, then a transfers; bfirst=1: pair b leaves the back end at 1 ns
vsel_in sel_in 0 pwl(0 {vdd*bfirst} 1n {vdd*bfirst} 1.15n 0)
vsta_in sta_in 0 pwl(0 {vdd*(1-bfirst)} 1n {vdd*(1-bfirst)} 1.15n 0)
varm_in arm_in 0 pwl(0 0 1n 0 1.15n {vdd} 10n {vdd} 10.15n 0)
vxfa_in xfa_in 0 pwl(0 0 11n 0 11.15n {vdd})
vxfb_in xfb_in 0 {vdd}
xd1 sel_n sel_in vdd vss sg13g2_inv_1
xd2 sel sel_n vdd vss sg13g2_inv_2
xd3 arm_n arm_in vdd vss sg13g2_inv_1
xd4 arm arm_n vdd vss sg13g2_inv_2
xd5 xfa_n xfa_in vdd vss sg13g2_inv_1
xd6 xfa xfa_n vdd vss sg13g2_inv_2
xd7 xfb xfb_in vdd vss sg13g2_inv_2
xd8 sta_n sta_in vdd vss sg13g2_inv_1
xd9 sta sta_n vdd vss sg13g2_inv_2
vstb stb 0 0

* mdac a: 1.05 pF summing node, held at vcm during the store, preset below vzc, then ramped by a current
* that follows ena 150 ps late
cxa vxa 0 {cvx}
vrst_a rst_a 0 pwl(0 0.5 4n 0.5 5n {0.475-vstart})
srst_a vxa rst_a ctl_a 0 swres
vctl_a ctl_a 0 pwl(0 1 7n 1 7.1n 0)
.model swres sw vt=0.5 vh=0.1 ron=100 roff=1e12
eena ena_buf 0 ena 0 1
tena ena_buf 0 ena_dly 0 z0=1k td=150p
rena ena_dly 0 1k
bramp 0 vxa i={slope*cvx}*0.5*(1+tanh(20*(v(ena_dly)-{vdd}/2)))

* mdac b has just finished and floats at vcm when the select moves away from it
cxb vxb 0 {cvx}
srst_b vxb vcm ctl_b 0 swres
vctl_b ctl_b 0 pwl(0 1 0.5n 1 0.6n 0)

x1 vxa vxb vzc vcm sel sta stb arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd
cena ena 0 30f
cenab enab 0 30f
cenb enb 0 30f
cenbb enbb 0 30f
ctrip trip 0 10f

* b's hold sits near its stored value; a's is set by its store at the operating point
.ic v(x1.hb)=0.5

.control
set num_threads=1
save v(vxa) v(vxb) v(ena) v(enab) v(vdd)

* signal path after the store
foreach s 15e6 20e6 40e6
  foreach vs 0.04 0.1 0.27
    alterparam slope=$s
    alterparam vstart=$vs
    reset
    tran 5p 46n
    meas tran tx when v(vxa)=0.475 rise=1 from=8n
    meas tran vsup find v(vdd) at=1n
    let half = vsup/2
    meas tran ten when v(ena)=$&half fall=1 from=11.5n
    meas tran tenb when v(enab)=$&half rise=1 from=11.5n
    let td = (ten - tx)*1e12
    let skew = (tenb - ten)*1e12
    echo "slope $s start $vs"
    echo "td_ps = $&td"
    echo "skew_ps = $&skew"
  end
end

* released summing node b while the select moves to a
alterparam slope=20e6
alterparam vstart=0.1
alterparam bfirst=1
reset
tran 5p 8n
meas tran vb1 find v(vxb) at=0.9n
meas tran vb2 find v(vxb) at=6n
let selstep = (vb2 - vb1)*1e6
echo "release_step_uv = $&selstep"
.endc
.end
