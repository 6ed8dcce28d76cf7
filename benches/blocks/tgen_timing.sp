Timing generator taps and windows
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/onez_tgen.sp
vdd vdd 0 {vdd}
vclk clkraw 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
xclk clk clkraw vdd 0 sg13g2_buf_2
vp0 p0 0 0
xdut clk p0 rsta trka rstb trkb xsb stba stbb prea preb refa refb xfa xfb sel arm vdd 0 onez_tgen
.control
set num_threads=1
option method=gear reltol=1e-4
tran 10p 220n
let half = v(vdd)[0]/2
meas tran tr when v(clk)=half rise=2
meas tran tf when v(clk)=half fall=2
* mdac b's half-period, from the rising edge
meas tran b_rst_open when v(rstb)=half fall=2
meas tran b_trk_open when v(trkb)=half fall=2
meas tran b_strobe when v(stbb)=half rise=2
meas tran b_preset when v(preb)=half rise=2
meas tran b_preset_end when v(preb)=half fall=2
meas tran b_arm_end when v(arm)=half fall=3
meas tran b_xfer when v(xfb)=half rise=2
meas tran a_trk_close when v(trka)=half rise=2
meas tran a_ref_open when v(refa)=half fall=2
* mdac a's half-period, from the falling edge
meas tran a_rst_open when v(rsta)=half fall=2
meas tran a_trk_open when v(trka)=half fall=2
meas tran a_strobe when v(stba)=half rise=2
meas tran a_preset when v(prea)=half rise=2
meas tran a_xfer when v(xfa)=half rise=2
let r1 = b_rst_open - tr
let r2 = b_trk_open - tr
let r3 = b_strobe - tr
let r4 = b_preset - tr
let r5 = b_preset_end - tr
let r6 = b_arm_end - tr
let r7 = b_xfer - tr
let gap = b_xfer - b_preset_end
let r8 = a_trk_close - tr
let r9 = a_ref_open - tr
let f1 = a_rst_open - tf
let f2 = a_trk_open - tf
let f3 = a_strobe - tf
let f4 = a_preset - tf
let f7 = a_xfer - tf
echo "rise edge: rst $&r1 strobe $&r3 trk $&r2 preset $&r4 preset_end $&r5 arm_end $&r6 xfer $&r7 other_trk $&r8 other_ref_open $&r9 preset_to_xfer $&gap"
echo "fall edge: rst $&f1 trk $&f2 strobe $&f3 preset $&f4 xfer $&f7"
.endc
.end
