onez_zcd trip point of each pair after its store and release
.param pair=0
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

* pair=0 stores a (sel low), pair=1 stores b (sel high); the store, settled at the operating point, ends at 1 ns
vsel sel 0 {vdd*pair}
vsta_in sta_in 0 pwl(0 {vdd*(1-pair)} 1n {vdd*(1-pair)} 1.15n 0)
vstb_in stb_in 0 pwl(0 {vdd*pair} 1n {vdd*pair} 1.15n 0)
xd1 sta_n sta_in vdd vss sg13g2_inv_1
xd2 sta sta_n vdd vss sg13g2_inv_2
xd3 stb_n stb_in vdd vss sg13g2_inv_1
xd4 stb stb_n vdd vss sg13g2_inv_2
* arm held high keeps the latch transparent, so t follows o4
varm arm 0 {vdd}
vxfa xfa 0 0
vxfb xfb 0 0

* the stored input sits at vcm, then goes below vzc and crosses it slowly up and down (0.2 mV/ns)
vxa vxa 0 pwl(0 0.5 2n 0.5 4n {0.5-0.035*(1-pair)} 10n {0.5-0.035*(1-pair)} 110n {0.5-0.015*(1-pair)}
+ 210n {0.5-0.035*(1-pair)})
vxb vxb 0 pwl(0 0.5 2n 0.5 4n {0.5-0.035*pair} 10n {0.5-0.035*pair} 110n {0.5-0.015*pair}
+ 210n {0.5-0.035*pair})

xzcd vxa vxb vzc vcm sel sta stb arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd

.control
set num_threads=1
save v(vxa) v(vxb) v(xzcd.t) v(vdd) v(xzcd.ha) v(xzcd.hb)

* the two crossings lag the ramp by the same delay, so their mean is the static trip point
tran 20p 210n 0 50p
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran vup find v(vxa) when v(xzcd.t)=$&half rise=1 from=10n
meas tran vdn find v(vxa) when v(xzcd.t)=$&half fall=1 from=110n
meas tran hold find v(xzcd.ha) at=0.5n
let trip = ((vup + vdn)/2 - 0.475)*1e3
let hold_shift = (hold - 0.5)*1e3
set trip_a = "$&trip"
set hold_a = "$&hold_shift"

alterparam pair=1
reset
tran 20p 210n 0 50p
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran vup find v(vxb) when v(xzcd.t)=$&half rise=1 from=10n
meas tran vdn find v(vxb) when v(xzcd.t)=$&half fall=1 from=110n
meas tran hold find v(xzcd.hb) at=0.5n
let trip = ((vup + vdn)/2 - 0.475)*1e3
let hold_shift = (hold - 0.5)*1e3

let offset_mv = $trip_a
let offset_b_mv = trip
let offset_diff_mv = offset_b_mv - offset_mv
let hold_a_mv = $hold_a
let hold_b_mv = hold_shift
echo "offset_mv = $&offset_mv"
echo "offset_b_mv = $&offset_b_mv"
echo "offset_diff_mv = $&offset_diff_mv"
echo "hold_a_mv = $&hold_a_mv"
echo "hold_b_mv = $&hold_b_mv"
.endc
.end
