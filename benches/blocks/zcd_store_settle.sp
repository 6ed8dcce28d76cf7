onez_zcd settling of a store of pair b in a short window after a tripped transfer of a
.param win=15n step=1m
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

* b holds the value of a store made with its input off by step; a then transfers and trips (sel low),
* and b stores again from 21 ns for one window, its summing node held at vcm
vsel_in sel_in 0 pwl(0 {vdd} 1n {vdd} 1.15n 0 21n 0 21.15n {vdd})
vstb_in stb_in 0 pwl(0 {vdd} 0.5n {vdd} 0.65n 0 21n 0 21.15n {vdd} {21n+win} {vdd} {21.15n+win} 0)
xd1 sel_n sel_in vdd vss sg13g2_inv_1
xd2 sel sel_n vdd vss sg13g2_inv_2
xd3 stb_n stb_in vdd vss sg13g2_inv_1
xd4 stb stb_n vdd vss sg13g2_inv_2
vsta sta 0 0
varm arm 0 0
vxfa xfa 0 0
vxfb xfb 0 0
vxa vxa 0 0.52
vxb vxb 0 pwl(0 {0.5+step} 5n {0.5+step} 6n 0.5)

xzcd vxa vxb vzc vcm sel sta stb arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd

.control
set num_threads=1
save v(xzcd.hb)

* settled stores at the operating point, with the input off by step and on vcm
op
set h_step = "$&v(xzcd.hb)"
alterparam step=0
reset
op
set h_final = "$&v(xzcd.hb)"
let mv_per_mv = 1e-3/($h_step - $h_final)
set mv_per_mv = "$&mv_per_mv"

* each window against one long enough to settle, both read after the release
alterparam step=1m
alterparam win=120n
reset
tran 20p 160n 0 50p
meas tran h_long find v(xzcd.hb) at=159n
set h_long = "$&h_long"
alterparam win=15n
reset
tran 20p 60n 0 50p
meas tran h_short find v(xzcd.hb) at=59n
let err = (h_short - $h_long)*$mv_per_mv*1e6
set window_error = "$&err"

* several mV from the previous store, 45 ns window
alterparam step=5m
alterparam win=120n
reset
op
set h_step5 = "$&v(xzcd.hb)"
tran 20p 160n 0 50p
meas tran h_long5 find v(xzcd.hb) at=159n
set h_long5 = "$&h_long5"
alterparam win=45n
reset
tran 20p 90n 0 50p
meas tran h_short5 find v(xzcd.hb) at=89n

let mv_per_mv_hold = $mv_per_mv
let start_15ns_error_uv = ($h_step - $h_final)*mv_per_mv_hold*1e6
let window_15ns_error_uv = $window_error
let start_45ns_error_uv = ($h_step5 - $h_final)*mv_per_mv_hold*1e6
let window_45ns_error_uv = (h_short5 - $h_long5)*mv_per_mv_hold*1e6
echo "input_per_hold = $&mv_per_mv_hold"
echo "start_15ns_error_uv = $&start_15ns_error_uv"
echo "window_15ns_error_uv = $&window_15ns_error_uv"
echo "start_45ns_error_uv = $&start_45ns_error_uv"
echo "window_45ns_error_uv = $&window_45ns_error_uv"
.endc
.end
