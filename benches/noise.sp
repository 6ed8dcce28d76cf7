onez_zcd input-referred noise, its own and the part that a store samples and holds
* estimate from .noise, because ngspice has no periodic noise analysis
.option rshunt=1e10

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias 0 10meg
vzc vzc 0 0.475
vcms vcms 0 0.5
rcm vcms vcm 50
vpa vdd ibsa 0.55
vpb vdd ibsb 0.55
vsel sel 0 0
vsta sta 0 {vdd}
vstb stb 0 0
varm arm 0 {vdd}
vxfa xfa 0 0
vxfb xfb 0 0
vxa vxa 0 dc 0.5 ac 1
vxb vxb 0 dc 0.5 ac 0

xzcd vxa vxb vzc vcm sel sta stb arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd

* after a store the hold keeps its value; the sources stand in for it once the store has been solved
vholda hfa 0 0.5
rholda hfa xzcd.ha 1e15
vholdb hfb 0 0.5
rholdb hfb xzcd.hb 1e15

.control
set num_threads=1

* held part of pair a: the store loop closed, noise at the hold over the hold's gain from vx
op
set hold_a = "$&v(xzcd.ha)"
noise v(xzcd.ha) vxa dec 20 1k 100g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let held = onoise_total/noise1.gain*1e6
set held_a = "$&held"

* own part of pair a: hold kept, trip point found again, noise at the threshold inverter output
* over the whole band, divided by the low-frequency gain
alter vholda dc = $hold_a
alter rholda 1
alter vsta dc = 0
dc vxa 0.465 0.485 0.02m
meas dc vsup find v(vdd) at=0.475
let half = vsup/2
set half = "$&half"
set vsup = "$&vsup"
meas dc vtrip when v(xzcd.t)=$half rise=1
alter vxa dc = $&vtrip
noise v(xzcd.o3) vxa dec 20 1k 100g
setplot noise3
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise4
let own = onoise_total/noise3.gain*1e6
set own_a = "$&own"

* the same for pair b
alter vxa dc = 0.5
alter vxa ac = 0
alter vxb ac = 1
alter vsel dc = $vsup
alter vstb dc = $vsup
op
set hold_b = "$&v(xzcd.hb)"
noise v(xzcd.hb) vxb dec 20 1k 100g
setplot noise5
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise6
let held = onoise_total/noise5.gain*1e6
set held_b = "$&held"
alter vholdb dc = $hold_b
alter rholdb 1
alter vstb dc = 0
dc vxb 0.465 0.485 0.02m
meas dc vtrip_b when v(xzcd.t)=$half rise=1
alter vxb dc = $&vtrip_b
noise v(xzcd.o3) vxb dec 20 1k 100g
setplot noise7
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise8
let own = onoise_total/noise7.gain*1e6
set own_b = "$&own"

* the held part weighs 5/9 and the own part 1/3 of the variance at the adc input
let own_noise_uv = $own_a
let held_noise_uv = $held_a
let own_noise_b_uv = $own_b
let held_noise_b_uv = $held_b
let total_a = sqrt(own_noise_uv^2 + 5/3*held_noise_uv^2)
let total_b = sqrt(own_noise_b_uv^2 + 5/3*held_noise_b_uv^2)
let input_noise_uv = total_a
let held_increase_pct = 100*(total_a/own_noise_uv - 1)
if total_b > total_a
  let input_noise_uv = total_b
  let held_increase_pct = 100*(total_b/own_noise_b_uv - 1)
end
echo "own_noise_uv = $&own_noise_uv"
echo "held_noise_uv = $&held_noise_uv"
echo "own_noise_b_uv = $&own_noise_b_uv"
echo "held_noise_b_uv = $&held_noise_b_uv"
echo "input_noise_uv = $&input_noise_uv"
echo "held_increase_pct = $&held_increase_pct"
.endc
.end
