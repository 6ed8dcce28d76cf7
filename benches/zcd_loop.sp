onez_zcd loop gains: the threshold inverter around its feedback resistor, and the store loop of each pair
* each loop is opened with a voltage and a current injection (Middlebrook), so both sides keep their loading
.option rshunt=1e10

vdd vdd 0 {vdd}
vss vss 0 0
* the main configuration simulates the detector extracted and flat, so the inverter comes from the schematic
.include $ROOT/spice/onez_zcd.sp
xthr x2 fb o3 xzcd.pb vdd vss onez_zcd_thr

* x2 also carries the drains of the second stage, o3 the next inverter
cx2 x2 0 10f
xn4 o4 o3 0 0 sg13_lv_nmos w=2u l=0.13u
xp4 o4 o3 vdd vdd sg13_lv_pmos w=2u l=0.13u

* the whole detector, with both stores off, so that its own hold paths are open; it also biases xthr
vbias vb 0 {vdd}
ibias vb ibias 10u
vzc vzc 0 0.475
vcms vcms 0 0.5
rcm vcms vcm 50
vpa vdd ibsa 0.55
vpb vdd ibsb 0.55
vsel sel 0 0
varm arm 0 {vdd}
* with the stores off the reference gates sit on vzc, so vx at vzc gives the pairs zero input
vxa vxa 0 0.475
vxb vxb 0 0.475
xzcd vxa vxb vzc vcm sel 0 0 arm 0 0 ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd

* closed copies of the hold path carry the store loops, from o4 to each hold node
vst st 0 {vdd}
xha xzcd.o4 hxa st 0 st 0 0 vcm vdd vss onez_zcd_hold
xhb xzcd.o4 hxb st 0 st 0 0 vcm vdd vss onez_zcd_hold

vinj x2 fb dc 0 ac 0
iinj 0 x2 dc 0 ac 0
vinja xzcd.ha hxa dc 0 ac 0
iinja 0 xzcd.ha dc 0 ac 0
vinjb xzcd.hb hxb dc 0 ac 0
iinjb 0 xzcd.hb dc 0 ac 0

.control
set num_threads=1
op
set vddv = "$&v(vdd)"

* threshold inverter
alter vinj ac = 1
ac dec 40 1k 100g
let tv = -v(fb)/v(x2)
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1k 100g
let ireturn = -i(vinj)
let iforward = 1 - i(vinj)
let ti = -ireturn/iforward
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_gain_db find loop_db at=1k
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_phase at=crossover
let inverter_pm = 180 + phase_at
set inverter_pm = "$&inverter_pm"
alter iinj ac = 0

* store loop of pair a
alter vinja ac = 1
ac dec 40 10k 10g
let tv = -v(hxa)/v(xzcd.ha)
alter vinja ac = 0
alter iinja ac = 1
ac dec 40 10k 10g
let ireturn = -i(vinja)
let iforward = 1 - i(vinja)
let ti = -ireturn/iforward
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac store_gain_db find loop_db at=10k
meas ac store_crossover when loop_db=0 fall=1
meas ac store_phase find loop_phase at=store_crossover
let store_pm = 180 + store_phase
set store_pm = "$&store_pm"
set store_gain = "$&store_gain_db"
set store_mhz = "$&store_crossover"
alter iinja ac = 0

* store loop of pair b, with b in the back end
alter vsel dc = $vddv
op
alter vinjb ac = 1
ac dec 40 10k 10g
let tv = -v(hxb)/v(xzcd.hb)
alter vinjb ac = 0
alter iinjb ac = 1
ac dec 40 10k 10g
let ireturn = -i(vinjb)
let iforward = 1 - i(vinjb)
let ti = -ireturn/iforward
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac store_b_gain_db find loop_db at=10k
meas ac store_b_crossover when loop_db=0 fall=1
meas ac store_b_phase find loop_phase at=store_b_crossover
let store_b_pm = 180 + store_b_phase

let inverter_phase_margin_deg = $inverter_pm
let store_phase_margin_deg = $store_pm
let store_loop_gain_db = $store_gain
let store_crossover_mhz = $store_mhz/1e6
let store_b_phase_margin_deg = store_b_pm
let store_b_loop_gain_db = store_b_gain_db
let store_b_crossover_mhz = store_b_crossover/1e6
let phase_margin_deg = inverter_phase_margin_deg
if store_phase_margin_deg < phase_margin_deg
  let phase_margin_deg = store_phase_margin_deg
end
if store_b_phase_margin_deg < phase_margin_deg
  let phase_margin_deg = store_b_phase_margin_deg
end
echo "inverter_phase_margin_deg = $&inverter_phase_margin_deg"
echo "store_loop_gain_db = $&store_loop_gain_db"
echo "store_crossover_mhz = $&store_crossover_mhz"
echo "store_phase_margin_deg = $&store_phase_margin_deg"
echo "store_b_loop_gain_db = $&store_b_loop_gain_db"
echo "store_b_crossover_mhz = $&store_b_crossover_mhz"
echo "store_b_phase_margin_deg = $&store_b_phase_margin_deg"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
