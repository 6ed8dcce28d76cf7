onez_zcd store of pair b from a hold at 0 V
.option method=gear reltol=1e-4 rshunt=1e10

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias 0 10meg
vzcs vzcs 0 0.475
rzc vzcs vzc 50
vcms vcms 0 0.5
rcm vcms vcm 50
vpa vdd ibsa 0.55
vpb vdd ibsb 0.55

* b in the back end with its summing node on vcm; the store starts at 1 ns and does not end
vsel sel 0 {vdd}
vstb_in stb_in 0 pwl(0 0 1n 0 1.15n {vdd})
xd3 stb_n stb_in vdd vss sg13g2_inv_1
xd4 stb stb_n vdd vss sg13g2_inv_2
vsta sta 0 0
varm arm 0 0
vxfa xfa 0 0
vxfb xfb 0 0
vxa vxa 0 0.52
* a 1 mV step at 400 ns gives the hold's gain from vx
vxb vxb 0 pwl(0 0.5 400n 0.5 401n 0.501)

xzcd vxa vxb vzc vcm sel sta stb arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd
.ic v(xzcd.hb)=0

.control
set num_threads=1
save v(xzcd.hb) v(stb) v(xzcd.xsb.sh) v(vdd)
tran 20p 700n 0 100p
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran t_st when v(stb)=$&half rise=1
meas tran t_sh when v(xzcd.xsb.sh)=$&half rise=1
meas tran h_final find v(xzcd.hb) at=399n
meas tran h_step find v(xzcd.hb) at=699n
* the band is 0.1 mV at the input
let band = abs(h_step - h_final)*0.1
let outside = abs(v(xzcd.hb) - h_final) - band
meas tran t_in when outside=0 cross=last to=399n
let settle_ns = (t_in - t_st)*1e9
let switch_delay_ns = (t_sh - t_st)*1e9
let windows_15ns = ceil((settle_ns - switch_delay_ns)/(15 - switch_delay_ns))
let windows_50ns = ceil((settle_ns - switch_delay_ns)/(50 - switch_delay_ns))
echo "settle_ns = $&settle_ns"
echo "switch_delay_ns = $&switch_delay_ns"
echo "windows_15ns = $&windows_15ns"
echo "windows_50ns = $&windows_50ns"
.endc
.end
