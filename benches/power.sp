onez supply power over one conversion, logic synthesized to kit cells
.include $ROOT/spice/onez_sadc.sp
.include $ROOT/spice/onez_stage.sp
.include $ROOT/spice/onez_core.sp
.include $ROOT/spice/onez_adc.sp
.include $ROOT/build/onez_seq_syn.sp
.param code=8 thp_shift=0 thn_shift=0
.include $ROOT/benches/core_fixture.sp

vvin vin_s 0 0.4
vrst rst_s 0 pwl(0 0 80n 0 80.1n {vdd})
xrst rst_n rst_s vdd_s 0 sg13g2_buf_1
xadc vdd 0 clk rst_n vin vrefp vcm vcmx vrefn vthp vthn vzc vpre_hi vpre_lo ibias t3 t2 t1 t0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid sync onez_adc
* pin loads
cdout9 dout9 0 10f
cdout8 dout8 0 10f
cdout7 dout7 0 10f
cdout6 dout6 0 10f
cdout5 dout5 0 10f
cdout4 dout4 0 10f
cdout3 dout3 0 10f
cdout2 dout2 0 10f
cdout1 dout1 0 10f
cdout0 dout0 0 10f
cvalid valid 0 10f
csync sync 0 10f

* help the operating point past floating capacitor nodes
.nodeset v(xadc.xcore.vxa)=0.5 v(xadc.xcore.vxb)=0.5 v(xadc.xcore.outa)=0.5 v(xadc.xcore.outb)=0.5
+ v(xadc.xcore.xa.xmdac.n1)=0.5 v(xadc.xcore.xb.xmdac.n1)=0.5
.option method=trap reltol=1e-4 rshunt=1e10
.control
set num_threads=1
save v(vdd) i(vammeter) v(valid)
* 100 ps steps: the average is a charge integral, which the step length barely moves
tran 100p 656n 0 100p
* the first conversion after reset, h0 to h0; the 10 uA bias pin current is counted at vdd too
let supply = v(vdd) * i(vammeter)
meas tran core avg supply from=155n to=655n
meas tran rail find v(vdd) at=650n
let total = 1e6 * (core + 10e-6 * rail)
echo "power_uw = $&total"
.endc
.end
