onez_zcd loop gain of the threshold inverter around its feedback resistor
* the loop is opened at the far end of the feedback resistor with a voltage and a current
* injection (Middlebrook), so both sides keep their loading

vdd vdd 0 {vdd}
vss vss 0 0
* the main configuration simulates the detector extracted and flat, so the inverter comes from the schematic
.include $ROOT/spice/onez_zcd.sp
xthr x2 fb o3 vdd vss onez_zcd_thr

* x2 also carries the drains of the second stage, o3 the next inverter and the latch
cx2 x2 0 15f
xload o4 o3 vdd vss sg13g2_inv_1

* the whole detector is placed too, idle, so that its file and the inverter cell come with it
vbias vb 0 {vdd}
ibias vb ibias 10u
vzc vzc 0 0.475
vpa vdd ibsa 0.55
vpb vdd ibsb 0.55
vxa vxa 0 0.445
xzcd vxa vxa vzc 0 0 0 0 ibias ibsa ibsb ena enab enb enbb trip vdd vss onez_zcd

vinj x2 fb dc 0 ac 0
iinj 0 x2 dc 0 ac 0

.control
set num_threads=1
op

* voltage injection
alter vinj ac = 1
ac dec 40 1k 100g
let tv = -v(fb)/v(x2)

* current injection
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
let phase_margin_deg = 180 + phase_at
echo "loop_gain_db = $&loop_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
