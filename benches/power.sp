onez supply power over one conversion, logic synthesized to kit cells, and its split by block
* the hierarchy with a supply net per block, written by scripts/split_supplies.py (make build)
.include $ROOT/build/power/onez_sadc.sp
.include $ROOT/build/power/onez_stage.sp
.include $ROOT/build/power/onez_core.sp
.include $ROOT/build/power/onez_adc.sp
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

* one ammeter from the core supply to each block's own net; both MDACs share each of theirs
.global vdd_logic vdd_zcd vdd_tgen vdd_mdac vdd_isrc vdd_cmp vdd_decoder
vam_logic vdd vdd_logic 0
vam_zcd vdd vdd_zcd 0
vam_tgen vdd vdd_tgen 0
vam_mdac vdd vdd_mdac 0
vam_isrc vdd vdd_isrc 0
vam_cmp vdd vdd_cmp 0
vam_decoder vdd vdd_decoder 0

* help the operating point past floating capacitor nodes
.nodeset v(xadc.xcore.vxa)=0.5 v(xadc.xcore.vxb)=0.5 v(xadc.xcore.outa)=0.5 v(xadc.xcore.outb)=0.5
+ v(xadc.xcore.xa.xmdac.n1)=0.5 v(xadc.xcore.xb.xmdac.n1)=0.5
* the detector's holds start at zero correction, as after power-up
.ic v(xadc.xcore.xzcd.ha)=0.5 v(xadc.xcore.xzcd.hb)=0.5
.option method=trap reltol=1e-4 rshunt=1e10
.control
set num_threads=1
save v(vdd) i(vammeter) v(valid) i(vam_logic) i(vam_zcd) i(vam_tgen) i(vam_mdac) i(vam_isrc)
+ i(vam_cmp) i(vam_decoder)
* 100 ps steps: the average is a charge integral, which the step length barely moves
tran 100p 656n 0 100p
* the first conversion after reset, h0 to h0; the 10 uA bias pin current is counted at vdd too
let supply = v(vdd) * i(vammeter)
meas tran core avg supply from=155n to=655n
meas tran rail find v(vdd) at=650n
let total = 1e6 * (core + 10e-6 * rail)
echo "power_uw = $&total"
* by block over the same conversion; what the ammeters miss is printed as the remainder
let p_logic = v(vdd) * i(vam_logic)
let p_zcd = v(vdd) * i(vam_zcd)
let p_tgen = v(vdd) * i(vam_tgen)
let p_mdac = v(vdd) * i(vam_mdac)
let p_isrc = v(vdd) * i(vam_isrc)
let p_cmp = v(vdd) * i(vam_cmp)
let p_decoder = v(vdd) * i(vam_decoder)
meas tran logic avg p_logic from=155n to=655n
meas tran zcd avg p_zcd from=155n to=655n
meas tran tgen avg p_tgen from=155n to=655n
meas tran mdac avg p_mdac from=155n to=655n
meas tran isrc avg p_isrc from=155n to=655n
meas tran cmp avg p_cmp from=155n to=655n
meas tran decoder avg p_decoder from=155n to=655n
let logic_uw = 1e6 * logic
let zcd_uw = 1e6 * zcd
let tgen_uw = 1e6 * tgen
let mdac_uw = 1e6 * mdac
let isrc_uw = 1e6 * isrc
let cmp_uw = 1e6 * cmp
let decoder_uw = 1e6 * decoder
let bias_uw = 1e6 * 10e-6 * rail
let rest_uw = total - logic_uw - zcd_uw - tgen_uw - mdac_uw - isrc_uw - cmp_uw - decoder_uw - bias_uw
echo "logic_uw = $&logic_uw"
echo "zcd_uw = $&zcd_uw"
echo "tgen_uw = $&tgen_uw"
echo "mdac_uw = $&mdac_uw"
echo "isrc_uw = $&isrc_uw"
echo "cmp_uw = $&cmp_uw"
echo "decoder_uw = $&decoder_uw"
echo "bias_uw = $&bias_uw"
echo "rest_uw = $&rest_uw"
.endc
.end
