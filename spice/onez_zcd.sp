* threshold inverter, held at its trip point by the feedback resistor
* the pb source caps its crowbar current at 15 uA at tt and ff_hot; at ss_cold it runs below that
.subckt onez_zcd_thr x2 fb o3 pb vdd vss
xs3 s3 pb vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
xn3 o3 x2 vss vss sg13_lv_nmos w=1u l=0.18u
xp3 o3 x2 s3 vdd sg13_lv_pmos w=2u l=0.13u
xrf o3 fb vss rhigh w=0.5u l=15u $ 44 kohm, 59 at ss_cold, 29 at ff_hot
.ends onez_zcd_thr

* hold path of one pair: o4 charges the hold node h through the resistor while st and sh are high
.subckt onez_zcd_hold o4 h st stb sh shb rvb vcm vdd vss
xs1n o4 st q vss sg13_lv_nmos w=0.5u l=0.13u
xs1p o4 stb q vdd sg13_lv_pmos w=0.5u l=0.13u
xr q m vss rhigh w=0.5u l=29.435u b=5 $ 180 um in six legs, 532 kohm, sets the loop's dominant pole with the hold capacitor
* the lead cancels the pole of o4 (about 40 MHz at ss_cold), which cost 15 degrees of margin
xcz m q cap_cmim w=2.4u l=2.4u $ 8.6 fF, zero at 35 MHz
xshn m sh h vss sg13_lv_nmos w=0.5u l=0.13u
xshp m shb h vdd sg13_lv_pmos w=0.5u l=0.13u
* parking m on vcm keeps the open hold switch near zero drain-source voltage
xpk m rvb vcm vss sg13_lv_nmos w=0.3u l=0.13u
.ends onez_zcd_hold

* offset store of one input pair
.subckt onez_zcd_store r vzc vcm st o4 d1 d2 pb h vdd vss

* store timing
* the reference gate goes back to vzc one delay cell after the hold switch has opened
xdl1 std1 st vdd vss sg13g2_dlygate4sd3_1
xdl2 std2 std1 vdd vss sg13g2_dlygate4sd3_1
xdl3 std3 std2 vdd vss sg13g2_dlygate4sd3_1
xor rv st std1 vdd vss sg13g2_or2_1
xrvb rvb rv vdd vss sg13g2_inv_1
xstb stb st vdd vss sg13g2_inv_1
* the hold switch closes 1.1 ns (tt) after st, once the back end has left the other pair's state,
* and opens with st
xshb shb st std3 vdd vss sg13g2_nand2_1
xsh sh shb vdd vss sg13g2_inv_1

* reference gate, vzc or vcm
* 1.4 kohm at ss_cold; the tail couples the ramp onto r, which lags vzc by r times the gate capacitance
xrzn vzc rvb r vss sg13_lv_nmos w=16u l=0.13u
xrzp vzc rv r vdd sg13_lv_pmos w=16u l=0.13u
xrcn vcm rv r vss sg13_lv_nmos w=16u l=0.13u
xrcp vcm rvb r vdd sg13_lv_pmos w=16u l=0.13u

* hold
xhold o4 h st stb sh shb rvb vcm vdd vss onez_zcd_hold
xch h vss cap_cmim w=16u l=16u $ 384 fF
xa1 d1 h na na sg13_lv_pmos w=4u l=0.5u $ 34 uS, 0.083 of the input pair, so the hold moves 12 mV for 1 mV
xa2 d2 vcm na na sg13_lv_pmos w=4u l=0.5u
xat na pb vdd vdd sg13_lv_pmos w=5.6u l=0.5u $ 3.5 uA, reaches +-8.5 mV at the input
.ends onez_zcd_store

.subckt onez_zcd vxa vxb vzc vcm sel sta stb arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss

* nmos bias mirror
* the resistor lifts the cascode gates 0.2 V above the mirror gates, so no extra branch is needed
xrb ibias nb vss rppd w=0.5u l=38u $ 19.5 kohm
xmnc0 nb ibias nx0 vss sg13_lv_nmos w=8u l=0.5u
xmnb0 nx0 nb vss vss sg13_lv_nmos w=8u l=2u $ 1.25 uA/um keeps vdsat low for the 0.39 V pin
xmnc1 ibsa ibias nx1 vss sg13_lv_nmos w=8u l=0.5u
xmnb1 nx1 nb vss vss sg13_lv_nmos w=8u l=2u
xmnc2 ibsb ibias nx2 vss sg13_lv_nmos w=8u l=0.5u
xmnb2 nx2 nb vss vss sg13_lv_nmos w=8u l=2u
xmnc3 pb ibias nx3 vss sg13_lv_nmos w=8u l=0.5u
xmnb3 nx3 nb vss vss sg13_lv_nmos w=8u l=2u

* pmos bias, 10 uA in 16u
xmpd pb pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
* the tail drains swing with vx, and without the capacitor their kick on pb lasts for ns
xcpb pb vdd cap_cmim w=10u l=10u

* input pairs, one per summing node, both always biased
* switching a tail off moved the released vx by 12 mV (gate channel charge), so the pairs stay on
* and the select acts on the second stage
xta ta pb vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 $ 40 uA, in triode at ss_cold (33 uA there)
xm1a o1a vxa ta ta sg13_lv_pmos w=20u l=0.13u ng=2 $ gm/id 20.6, 413 uS; small drains for the o1 pole
xm2a o1b ra ta ta sg13_lv_pmos w=20u l=0.13u ng=2
xtb tb pb vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
xm1b o1c vxb tb tb sg13_lv_pmos w=20u l=0.13u ng=2
xm2b o1d rb tb tb sg13_lv_pmos w=20u l=0.13u ng=2

* preamp loads, gain 8.5 (6.6 at ff_hot, 10.3 at ss_cold)
* rppd keeps the o1 pole within 20% over the corners, which bounds the ff_hot noise bandwidth
xla o1a vss vss rppd w=0.5u l=19.635u b=1 $ 20.6 kohm, o1 near 0.41 V
xlb o1b vss vss rppd w=0.5u l=19.635u b=1
xlc o1c vss vss rppd w=0.5u l=19.635u b=1
xld o1d vss vss rppd w=0.5u l=19.635u b=1

* offset stores, the auxiliary pairs on the preamp outputs
xsa ra vzc vcm sta o4 o1a o1b pb ha vdd vss onez_zcd_store
xsb rb vzc vcm stb o4 o1c o1d pb hb vdd vss onez_zcd_store

* second stage, one input pair per preamp, the tail steered by sel
* a deselected pair's source is pulled to vss, so that it carries no current into d3 or x2
xt2 s2 pb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 $ 25 uA
xsel selb sel vdd vss sg13g2_inv_2
xsw2a s2a sel s2 vdd sg13_lv_pmos w=4u l=0.13u
xsw2b s2b selb s2 vdd sg13_lv_pmos w=4u l=0.13u
xpda s2a sel vss vss sg13_lv_nmos w=0.15u l=0.13u
xpdb s2b selb vss vss sg13_lv_nmos w=0.15u l=0.13u
xm3a d3 o1a s2a s2a sg13_lv_pmos w=4u l=0.13u $ 192 uS, 3 fF on o1
xm4a x2 o1b s2a s2a sg13_lv_pmos w=4u l=0.13u
xm3b d3 o1c s2b s2b sg13_lv_pmos w=4u l=0.13u
xm4b x2 o1d s2b s2b sg13_lv_pmos w=4u l=0.13u
xm7 d3 d3 vss vss sg13_lv_nmos w=1u l=0.26u $ small gates for the mirror pole
xm8 x2 d3 vss vss sg13_lv_nmos w=1u l=0.26u

* threshold inverters
* the feedback resistor holds x2 at the trip point of the first inverter
xthr x2 x2 o3 pb vdd vss onez_zcd_thr
* o4 falls at the trip through xn4 at full strength; the pb source only limits its rise and the crowbar
xs4 s4 pb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 $ 7.5 uA
xn4 o4 o3 vss vss sg13_lv_nmos w=2u l=0.13u
xp4 o4 o3 s4 vdd sg13_lv_pmos w=2u l=0.13u

* trip latch, arm or a store of pair a resets it
xarm armb arm sta vdd vss sg13g2_nor2_1
xl1 t o4 n2 vdd vss sg13g2_nand2_1
xl2 n2 t armb vdd vss sg13g2_nand2_1
xtr trip n2 vdd vss sg13g2_inv_1

* current steering enables
* the complements take o4 directly, so they never lag ena and enb
xia xfab xfa vdd vss sg13g2_inv_1
xib xfbb xfb vdd vss sg13g2_inv_1
xea ena xfab t vdd vss sg13g2_nor2_2
xeab enab xfa o4 n2 vdd vss sg13g2_nand3_1
xeb enb xfbb t vdd vss sg13g2_nor2_2
xebb enbb xfb o4 n2 vdd vss sg13g2_nand3_1

.ends onez_zcd
