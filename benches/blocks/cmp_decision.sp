StrongARM decision time and sign
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/onez_cmp.sp
.param vref=0.5625 vdiff=1m
vdd vdd 0 {vdd}
vref ref 0 {vref}
vin in 0 pwl(0 {vref-50m*sgn(vdiff)} 10n {vref-50m*sgn(vdiff)} 10.2n {vref+vdiff})
rin in inp 100
cin inp 0 1.45p
rref ref inn 100
cref inn 0 1p
vclk clkraw 0 pulse(0 {vdd} 2n 0.1n 0.1n 8n 20n)
xdrv clkd clkraw vdd 0 sg13g2_inv_1
xdrv2 clk clkd vdd 0 sg13g2_inv_2
xdut inp inn clk q qb vdd 0 onez_cmp
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
option method=gear reltol=1e-4
foreach level 0.4375 0.5625
  foreach od 1m -1m 30m -30m 0.2 -0.2
    alterparam vref=$level
    alterparam vdiff=$od
    reset
    tran 5p 32n
    let half = v(vdd)[0]/2
    meas tran tclk when v(clk)=half rise=2
    meas tran tout when v(q)=half cross=1 from=22n
    meas tran qend find v(q) at=30n
    let decision = tout - tclk
    echo "level $level overdrive $od decision_ns $&decision q $&qend"
  end
end
.endc
.end
