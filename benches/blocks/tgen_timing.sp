onez_tgen taps and windows, with one early h9
vdd vdd 0 {vdd}
vclk clkraw 0 pulse(0 {vdd} 10n 0.1n 0.1n 49.9n 100n)
xclk clk clkraw vdd 0 sg13g2_buf_2
* p0 high over h0 and h1 of the second period, p9 over h9 and h0 before it, as the logic drives them
vp0 p0_s 0 pwl(0 0 110.3n 0 110.4n {vdd} 210.3n {vdd} 210.4n 0)
xp0 p0 p0_s vdd 0 sg13g2_buf_2
vp9 p9_s 0 pwl(0 0 60.3n 0 60.4n {vdd} 160.3n {vdd} 160.4n 0 260.3n 0 260.4n {vdd} 360.3n {vdd} 360.4n 0)
xp9 p9 p9_s vdd 0 sg13g2_buf_2
* the detector trips 15 ns into the first early h9 and in the next h1 and h2, and never in the
* second early h9, which the time-out ends
vtrip trip_s 0 pwl(0 {vdd} 63n {vdd} 63.1n 0 75n 0 75.1n {vdd} 163n {vdd} 163.1n 0 180n 0 180.1n {vdd} 263n {vdd} 263.1n 0)
xtrip trip trip_s vdd 0 sg13g2_buf_1
xdut clk p0 p9 trip rsta trka rstb trkb xsb stba stbb prea preb refa refb xfa xfb sel arm sync sta stb vdd 0 onez_tgen
* loads of the switch drivers and bootstraps they feed
crsta rsta 0 20f
ctrka trka 0 40f
crstb rstb 0 20f
ctrkb trkb 0 40f
cxsb xsb 0 20f
cstba stba 0 20f
cstbb stbb 0 20f
csync sync 0 50f
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 10p 420n
let half = v(vdd)[0]/2
* ordinary half-periods: b's from the rising edge at 10 ns, a's from the falling edge at 160 ns
meas tran tr when v(clk)=half rise=1
meas tran b_rst when v(rstb)=half fall=1 from=9n
meas tran b_strobe when v(stbb)=half rise=1 from=9n
meas tran b_trk when v(trkb)=half fall=1 from=9n
meas tran b_preset when v(preb)=half rise=1 from=9n
meas tran b_preset_end when v(preb)=half fall=1 from=9n
meas tran b_arm_end when v(arm)=half fall=1 from=9n
meas tran b_xfer when v(xfb)=half rise=1 from=9n
meas tran a_trk_close when v(trka)=half rise=1 from=9n
meas tran tf when v(clk)=half fall=2
meas tran a_rst when v(rsta)=half fall=1 from=159n
meas tran a_strobe when v(stba)=half rise=1 from=159n
meas tran a_trk when v(trka)=half fall=1 from=159n
meas tran a_preset when v(prea)=half rise=1 from=159n
meas tran a_xfer when v(xfa)=half rise=1 from=159n
let b_rst_ns = (b_rst - tr)*1e9
let b_strobe_ns = (b_strobe - tr)*1e9
let b_trk_ns = (b_trk - tr)*1e9
let b_preset_ns = (b_preset - tr)*1e9
let b_preset_end_ns = (b_preset_end - tr)*1e9
let b_arm_end_ns = (b_arm_end - tr)*1e9
let b_xfer_ns = (b_xfer - tr)*1e9
let a_trk_close_ns = (a_trk_close - tr)*1e9
let a_rst_ns = (a_rst - tf)*1e9
let a_strobe_ns = (a_strobe - tf)*1e9
let a_trk_ns = (a_trk - tf)*1e9
let a_preset_ns = (a_preset - tf)*1e9
let a_xfer_ns = (a_xfer - tf)*1e9
* early h9 from the falling edge at 60 ns, then h0 and the falling edge at 160 ns
meas tran t9 when v(clk)=half fall=1
meas tran h9_open when v(xfa)=half rise=1 from=59n
meas tran h9_close when v(xfa)=half fall=1 from=59n
meas tran h9_strobe when v(stbb)=half rise=1 from=61n
meas tran h9_strobe_end when v(stbb)=half fall=1 from=61n
meas tran h9_b_trk when v(trkb)=half fall=1 from=61n
meas tran h9_a_ref when v(refa)=half fall=1 from=61n
meas tran h9_a_trk when v(trka)=half rise=1 from=61n
meas tran h9_a_rst when v(rsta)=half rise=1 from=61n
meas tran h9_sync when v(sync)=half rise=1 from=61n
meas tran h0_b_strobe max v(stbb) from=110n to=159n
meas tran h0_b_trk max v(trkb) from=110n to=159n
meas tran h0_trka_min min v(trka) from=100n to=159n
meas tran t1 when v(clk)=half fall=2
meas tran h1_rst when v(rsta)=half fall=1 from=159n
meas tran h1_trk when v(trka)=half fall=1 from=159n
meas tran h1_sync when v(sync)=half fall=1 from=159n
meas tran t9b when v(clk)=half fall=3
meas tran h9_timeout when v(xfa)=half fall=1 from=261n
let l9_ns = (h9_close - t9)*1e9
let l9_timeout_ns = (h9_timeout - t9b)*1e9
let h9_window_ns = (h9_close - h9_open)*1e9
let h9_strobe_ns = (h9_strobe - h9_close)*1e9
let h9_strobe_width_ns = (h9_strobe_end - h9_strobe)*1e9
let h9_b_off_ns = (h9_b_trk - h9_strobe_end)*1e9
let h9_gap_ns = (h9_a_trk - h9_b_trk)*1e9
let h9_ref_gap_ns = (h9_a_trk - h9_a_ref)*1e9
let h9_track_ns = (t1 - h9_a_trk)*1e9
let h9_sync_ns = (h9_sync - t9)*1e9
let sync_after_sample_ns = (h1_sync - h1_rst)*1e9
let sync_after_trk_ns = (h1_sync - h1_trk)*1e9
* detector stores: b's after the tenth decision, a's in h0; b's hold opens before the select
* leaves b, and a's before its summing node opens in h1; no store in the timed-out h9
meas tran stb_start when v(stb)=half rise=1 from=61n
meas tran stb_end when v(stb)=half fall=1 from=61n
meas tran sel_to_b when v(sel)=half rise=1 from=61n to=109n
meas tran sel_to_a when v(sel)=half fall=1 from=109n
meas tran sta_start when v(sta)=half rise=1 from=109n
meas tran sta_end when v(sta)=half fall=1 from=109n
meas tran stb_timeout max v(stb) from=261n to=309n
meas tran sel_h1 max v(sel) from=160n to=209n
let stb_after_strobe_ns = (stb_start - h9_strobe_end)*1e9
let stb_window_ns = (stb_end - stb_start)*1e9
let stb_before_sel_ns = (sel_to_a - stb_end)*1e9
let sta_window_ns = (sta_end - sta_start)*1e9
let sta_before_sample_ns = (h1_rst - sta_end)*1e9
let stb_timeout_ratio = stb_timeout/half
let sel_h1_ratio = sel_h1/half
echo "stb_after_strobe_ns = $&stb_after_strobe_ns"
echo "stb_window_ns = $&stb_window_ns"
echo "stb_before_sel_ns = $&stb_before_sel_ns"
echo "sta_window_ns = $&sta_window_ns"
echo "sta_before_sample_ns = $&sta_before_sample_ns"
echo "stb_timeout_ratio = $&stb_timeout_ratio"
echo "sel_h1_ratio = $&sel_h1_ratio"
* b's window guard must stay low through every 50 ns high half; its timer node is printed against half
meas tran held_max max v(xdut.held) from=5n
meas tran held_timer_max max v(xdut.xdh.n1) from=5n
let held_max_ratio = held_max/half
let held_timer_ratio = held_timer_max/half
let h0_b_quiet = max(h0_b_strobe, h0_b_trk)/half
let h0_a_track = h0_trka_min/half
echo "b_rst_ns = $&b_rst_ns"
echo "b_strobe_ns = $&b_strobe_ns"
echo "b_trk_ns = $&b_trk_ns"
echo "b_preset_ns = $&b_preset_ns"
echo "b_preset_end_ns = $&b_preset_end_ns"
echo "b_arm_end_ns = $&b_arm_end_ns"
echo "b_xfer_ns = $&b_xfer_ns"
echo "a_trk_close_ns = $&a_trk_close_ns"
echo "a_rst_ns = $&a_rst_ns"
echo "a_strobe_ns = $&a_strobe_ns"
echo "a_trk_ns = $&a_trk_ns"
echo "a_preset_ns = $&a_preset_ns"
echo "a_xfer_ns = $&a_xfer_ns"
echo "l9_ns = $&l9_ns"
echo "l9_timeout_ns = $&l9_timeout_ns"
echo "h9_window_ns = $&h9_window_ns"
echo "h9_strobe_ns = $&h9_strobe_ns"
echo "h9_strobe_width_ns = $&h9_strobe_width_ns"
echo "h9_b_off_ns = $&h9_b_off_ns"
echo "h9_gap_ns = $&h9_gap_ns"
echo "h9_ref_gap_ns = $&h9_ref_gap_ns"
echo "h9_track_ns = $&h9_track_ns"
echo "h9_sync_ns = $&h9_sync_ns"
echo "sync_after_sample_ns = $&sync_after_sample_ns"
echo "sync_after_trk_ns = $&sync_after_trk_ns"
echo "held_max_ratio = $&held_max_ratio"
echo "held_timer_ratio = $&held_timer_ratio"
echo "h0_b_quiet = $&h0_b_quiet"
echo "h0_a_track = $&h0_a_track"
.endc
.end
