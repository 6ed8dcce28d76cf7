onez_zcd bias outputs against pin voltage
.option rshunt=1e10

vdd vdd 0 {vdd}
vss vss 0 0
vbias vb 0 {vdd}
ibias vb ibias 10u
vzc vzc 0 0.475
vcm vcm 0 0.5
vpin pin 0 0.6
visa pin ibsa 0
visb pin ibsb 0
vsel sel 0 0
vsta sta 0 0
vstb stb 0 0
varm arm 0 0
vxfa xfa 0 0
vxfb xfb 0 0
vxa vxa 0 0.44
vxb vxb 0 0.5

xzcd vxa vxb vzc vcm sel sta stb arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd
* holds at vcm, so that no node floats at the operating point
rholda vcm xzcd.ha 1
rholdb vcm xzcd.hb 1

.control
set num_threads=1
op
let top = v(vdd) - 0.3
set top = "$&top"

* the current sources hold their pins between 0.39 V and 0.3 V below vdd
dc vpin 0.39 $top 0.01
let ia = i(visa)*1e6
let ib = i(visb)*1e6
meas dc ibsa_ua find ia at=0.39
meas dc ibsb_ua find ib at=0.39
meas dc ia_max max ia
meas dc ia_min min ia
meas dc ib_max max ib
meas dc ib_min min ib
let spread_a = (ia_max - ia_min)/ibsa_ua*100
let spread_b = (ib_max - ib_min)/ibsb_ua*100
echo "ibsa_spread_pct = $&spread_a"
echo "ibsb_spread_pct = $&spread_b"
.endc
.end
