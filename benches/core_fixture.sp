* supplies, references and bias, each through its source impedance
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd_r 0.5
vammeter vdd_r vdd 0
vrefp_s vrefp_s 0 0.75
rrefp vrefp_s vrefp 50
vcm_s vcm_s 0 0.5
rcm vcm_s vcm 50
vcmx_s vcmx_s 0 0.5
rcmx vcmx_s vcmx 50
vrefn_s vrefn_s 0 0.25
rrefn vrefn_s vrefn 50
vthp_s vthp_s 0 {0.5625 + thp_shift}
rthp vthp_s vthp 200
vthn_s vthn_s 0 {0.4375 + thn_shift}
rthn vthn_s vthn 200
vzc_s vzc_s 0 0.475
rzc vzc_s vzc 200
vpre_hi_s vpre_hi_s 0 0.185
rpre_hi vpre_hi_s vpre_hi 50
vpre_lo_s vpre_lo_s 0 0.12
rpre_lo vpre_lo_s vpre_lo 50
* the bias generator pushes 10 uA into the pin
ibias vdd_s ibias 10u
ribias vdd_s ibias 10meg

* trim code from pins
.param bit3 = {floor(code / 8)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
vt3 t3_s 0 {vdd * bit3}
vt2 t2_s 0 {vdd * bit2}
vt1 t1_s 0 {vdd * bit1}
vt0 t0_s 0 {vdd * bit0}
xt3 t3 t3_s vdd_s 0 sg13g2_buf_1
xt2 t2 t2_s vdd_s 0 sg13g2_buf_1
xt1 t1 t1_s vdd_s 0 sg13g2_buf_1
xt0 t0 t0_s vdd_s 0 sg13g2_buf_1

* 10 MHz clock, high at dc, falling edges at 5 ns + k x 100 ns
vclk clk_s 0 pulse({vdd} 0 5n 0.1n 0.1n 49.9n 100n)
xclk clk clk_s vdd_s 0 sg13g2_buf_4

* input through the 5 kohm source of the multiplexer
rvin vin_s vin 5k
