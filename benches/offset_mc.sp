onez stage offsets of MDAC A and MDAC B at mid input, trim code 8
.include $ROOT/spice/onez_sadc.sp
.include $ROOT/spice/onez_stage.sp
.include $ROOT/spice/onez_core.sp
.param code=8 thp_shift=0 thn_shift=0
.include $ROOT/benches/core_fixture.sp

* conversion timing from a reset-like dc state: the half-period from 5 ns is an early h9 after
* which b stores its offset, a stores in the h0 from 55 ns and samples 0.5 V, forms its residue in
* h1 from 105 ns, b transfers in h2 from 155 ns and a in h3 from 205 ns. b's offset follows a
* transfer of a and a's follows one of b. p0 and p9 follow their edges by a flip-flop's delay, as
* the logic drives them; p0 rising inside h3 once moved a's offset by 3.3 mV and b's by 6.4 mV.
vvin vin_s 0 0.5
vp0 p0_s 0 pwl(0 {vdd} 155.3n {vdd} 155.4n 0 255.3n 0 255.4n {vdd})
xp0 p0 p0_s vdd_s 0 sg13g2_buf_2
vp9 p9_s 0 pwl(0 {vdd} 105.3n {vdd} 105.4n 0)
xp9 p9 p9_s vdd_s 0 sg13g2_buf_2
* measurement reference only
ehalf half 0 vdd 0 0.5
xcore clk p0 p9 vin vrefp vcm vcmx vrefn vthp vthn vzc vpre_hi vpre_lo ibias t3 t2 t1 t0 hia loa hib lob sync
+ vdd 0 onez_core

* help the operating point past floating capacitor nodes
.nodeset v(xcore.vxa)=0.5 v(xcore.vxb)=0.5 v(xcore.outa)=0.5 v(xcore.outb)=0.5
+ v(xcore.xa.xmdac.n1)=0.5 v(xcore.xb.xmdac.n1)=0.5
* the detector's holds start at zero correction, as after power-up; the stores of the first early
* h9 and h0 move them from there
.ic v(xcore.xzcd.ha)=0.5 v(xcore.xzcd.hb)=0.5
.option method=trap reltol=1e-4 rshunt=1e10
.control
set num_threads=1
save v(xcore.outa) v(xcore.outb) v(xcore.rsta) v(xcore.rstb) v(hia) v(loa) v(hib) v(lob) v(vdd) v(half)
tran 100p 266n 0 100p

* each output is read when the next mdac's summing-node switch fixes its sample
meas tran sampled_b when v(xcore.rstb)=v(half) fall=1 from=155n to=165n
meas tran sampled_a when v(xcore.rsta)=v(half) fall=1 from=205n to=215n
meas tran sampled_next when v(xcore.rstb)=v(half) fall=1 from=255n to=265n
meas tran supply find v(vdd) at=sampled_next
meas tran vin_b find v(xcore.outa) at=sampled_b
meas tran vout_b find v(xcore.outb) at=sampled_a
meas tran hi_b find v(hib) at=sampled_a
meas tran lo_b find v(lob) at=sampled_a
meas tran vout_a find v(xcore.outa) at=sampled_next
meas tran hi_a find v(hia) at=sampled_next
meas tran lo_a find v(loa) at=sampled_next

* references from the decisions that each mdac took
let vr_b = 0.25
if lo_b > supply / 2
  let vr_b = 0.5
end
if hi_b > supply / 2
  let vr_b = 0.75
end
let vr_a = 0.25
if lo_a > supply / 2
  let vr_a = 0.5
end
if hi_a > supply / 2
  let vr_a = 0.75
end
let offset_b = 1000 * (vout_b - (2 * vin_b - vr_b)) / 2
let offset_a = 1000 * (vout_a - (2 * vout_b - vr_a)) / 2
let offset_diff = offset_b - offset_a
echo "offset_mv = $&offset_a"
echo "offset_b_mv = $&offset_b"
echo "offset_diff_mv = $&offset_diff"
.endc
.end
