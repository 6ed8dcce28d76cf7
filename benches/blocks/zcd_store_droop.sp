onez_zcd droop of the hold of pair a over one conversion
.param vstore=0.5 vlate=0.45
.option method=gear reltol=1e-4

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

* the store, settled at the operating point, ends at 1 ns; vx then stays below or above vzc
vsel sel 0 0
vstb stb 0 0
vsta_in sta_in 0 pwl(0 {vdd} 1n {vdd} 1.15n 0)
xd1 sta_n sta_in vdd vss sg13g2_inv_1
xd2 sta sta_n vdd vss sg13g2_inv_2
varm arm 0 {vdd}
vxfa xfa 0 0
vxfb xfb 0 0
vxa vxa 0 pwl(0 {vstore} 3n {vstore} 4n {vlate})
vxb vxb 0 0.5

xzcd vxa vxb vzc vcm sel sta stb arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd

.control
set num_threads=1
save v(xzcd.ha)

* input change per hold change, from two settled stores
op
set h0 = "$&v(xzcd.ha)"
alterparam vstore=0.501
reset
op
let k = 1e-3/(v(xzcd.ha) - $h0)
set k = "$&k"

* from 5 ns, after the release and the vx step, to 505 ns
alterparam vstore=0.5
alterparam vlate=0.45
reset
tran 0.1n 506n 0 1n
meas tran hs find v(xzcd.ha) at=5n
meas tran he find v(xzcd.ha) at=505n
let d = (he - hs)*$k*1e6
set droop_low = "$&d"

alterparam vlate=0.5
reset
tran 0.1n 506n 0 1n
meas tran hs find v(xzcd.ha) at=5n
meas tran he find v(xzcd.ha) at=505n

let droop_below_uv = $droop_low
let droop_above_uv = (he - hs)*$k*1e6
let droop_uv = abs(droop_below_uv)
if abs(droop_above_uv) > droop_uv
  let droop_uv = abs(droop_above_uv)
end
echo "droop_below_uv = $&droop_below_uv"
echo "droop_above_uv = $&droop_above_uv"
echo "droop_uv = $&droop_uv"
.endc
.end
