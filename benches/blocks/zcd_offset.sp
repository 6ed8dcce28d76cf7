onez_zcd trip point of each pair before storage, and supply current at the trip point
.option rshunt=1e10
vdd vdd 0 {vdd}
vss vss 0 0
vbias vb 0 {vdd}
ibias vb ibias 10u
vzc vzc 0 0.475
vcms vcms 0 0.5
rcm vcms vcm 50
vpa vdd ibsa 0.55
vpb vdd ibsb 0.55
vsel sel 0 0
vsta sta 0 {vdd}
vstb stb 0 0
vxfa xfa 0 0
vxfb xfb 0 0
vxa vxa 0 0.5
vxb vxb 0 0.5
* arm held high keeps the latch transparent, so t follows the threshold inverters
varm arm 0 {vdd}
xzcd vxa vxb vzc vcm sel sta stb arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd

* both holds can be tied to vcm, which balances the auxiliary pairs
vhold hforce 0 0.5
rholda hforce xzcd.ha 1e15
rholdb hforce xzcd.hb 1e15

.control
set num_threads=1

* supply current while the store of pair a holds the chain at its trip point; the bias pin current comes from vb
op
let supply_ua = -i(vdd)*1e6
echo "supply_ua = $&supply_ua"

* trip points with the holds at vcm
alter rholda 1
alter rholdb 1
alter vsta dc = 0
dc vxa 0.445 0.505 0.05m
meas dc vsup find v(vdd) at=0.475
let half = vsup/2
set half = "$&half"
set vsup = "$&vsup"
meas dc vtrip when v(xzcd.t)=$half rise=1
let offset_mv = (vtrip - 0.475)*1e3
echo "offset_mv = $&offset_mv"
set offset_a = "$&offset_mv"

alter vxa dc = 0.5
alter vsel dc = $vsup
dc vxb 0.445 0.505 0.05m
meas dc vtrip_b when v(xzcd.t)=$half rise=1
let offset_b_mv = (vtrip_b - 0.475)*1e3
echo "offset_b_mv = $&offset_b_mv"
let offset_diff_mv = offset_b_mv - $offset_a
echo "offset_diff_mv = $&offset_diff_mv"
.endc
.end
