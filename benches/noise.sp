onez_zcd preamp input-referred noise
* estimate from .noise, because ngspice has no periodic noise analysis

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias 0 10meg
vzc vzc 0 0.475
vpa vdd ibsa 0.55
vpb vdd ibsb 0.55
vsel sel 0 0
varm arm 0 {vdd}
vxfa xfa 0 0
vxfb xfb 0 0
vxa vxa 0 dc 0.475 ac 1
vxb vxb 0 0.5

xzcd vxa vxb vzc sel arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd

.control
set num_threads=1

* find the trip point, then bias vx there
dc vxa 0.445 0.505 0.05m
meas dc vsup find v(vdd) at=0.475
let half = vsup/2
meas dc vtrip when v(xzcd.t)=$&half rise=1
alter vxa dc = $&vtrip

* noise at the threshold inverter output, taken over the whole band and
* divided by the low-frequency gain
noise v(xzcd.o3) vxa dec 20 1k 100g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let input_noise_uv = onoise_total/noise1.gain*1e6
echo "input_noise_uv = $&input_noise_uv"
.endc
.end
