* threshold inverter, held at its trip point by the feedback resistor
* the pb source caps its crowbar current at 15 uA at tt and ff_hot; at ss_cold it runs below that
.subckt onez_zcd_thr x2 fb o3 pb vdd vss
xs3 s3 pb vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 $ 15 uA, 8u fingers as in xmpd
xn3 o3 x2 vss vss sg13_lv_nmos w=1.2u l=0.26u $ the mirror's density, so x2 sits near d3 and the offset stays small
xp3 o3 x2 s3 vdd sg13_lv_pmos w=2u l=0.13u $ wide enough not to limit the o3 rise
xrf o3 fb vss rhigh w=0.5u l=15u $ 44 kohm, 59 at ss_cold, 29 at ff_hot
.ends onez_zcd_thr

* hold path of one pair: o4 charges the hold node h through the resistor while st and sh are high
.subckt onez_zcd_hold o4 h st stb sh shb rvb vcm vdd vss
xs1n o4 st q vss sg13_lv_nmos w=0.5u l=0.13u $ passes o4 over the rails, small beside xr
xs1p o4 stb q vdd sg13_lv_pmos w=0.5u l=0.13u $ the other half of the gate
xr q m vss rhigh w=0.5u l=100u $ 296 kohm, the loop's dominant pole with the hold capacitor
* the lead cancels the pole of o4 (near 40 MHz at ss_cold), without which the loop keeps 50 degrees there
xcz m q cap_cmim w=3.2u l=3.2u $ 15 fF, zero at 35 MHz
xshn m sh h vss sg13_lv_nmos w=0.5u l=0.13u $ hold switch, small for its injection
xshp m shb h vdd sg13_lv_pmos w=0.5u l=0.13u $ cancels part of the nmos injection
* parking m on vcm keeps the open hold switch near zero drain-source voltage
xpk m rvb vcm vss sg13_lv_nmos w=0.3u l=0.13u $ only settles m, so minimum size
.ends onez_zcd_hold

* offset store of one input pair
.subckt onez_zcd_store r vzc vcm st o4 d1 d2 pb h vdd vss

* store timing
* the reference gate goes back to vzc one delay cell after the hold switch has opened
xdl1 std1 st vdd vss sg13g2_dlygate4sd3_1 $ 330 to 530 ps, the release gap
xdl2 std2 std1 vdd vss sg13g2_dlygate4sd3_1 $ closing delay of the hold switch
xdl3 std3 std2 vdd vss sg13g2_dlygate4sd3_1 $ closing delay of the hold switch
xor rv st std1 vdd vss sg13g2_or2_1 $ reference on vcm from st until std1 falls
xrvb rvb rv vdd vss sg13g2_inv_1 $ complement for the gates and the park switch
xstb stb st vdd vss sg13g2_inv_1 $ complement for the o4 switch
* the hold switch closes 1.1 ns (tt) after st, once the back end has left the other pair's state,
* and opens with st
xshb shb st std3 vdd vss sg13g2_nand2_1 $ opens the hold switch with st
xsh sh shb vdd vss sg13g2_inv_1 $ nmos gate of the hold switch

* reference gate, vzc or vcm
* the tail couples the ramp onto r, which then lags vzc by the switch resistance (1.4 kohm at ss_cold)
* times the gate capacitance, so the gates are wide
xrzn vzc rvb r vss sg13_lv_nmos w=16u l=0.13u $ carries vzc at ss_cold, where the pmos is off
xrzp vzc rv r vdd sg13_lv_pmos w=16u l=0.13u $ lowers the resistance at tt and ff_hot
xrcn vcm rv r vss sg13_lv_nmos w=16u l=0.13u $ as xrzn, for vcm
xrcp vcm rvb r vdd sg13_lv_pmos w=16u l=0.13u $ as xrzp, for vcm

* hold
xhold o4 h st stb sh shb rvb vcm vdd vss onez_zcd_hold $ a cell of its own, so the loop bench can copy it
xch h vss cap_cmim w=16u l=16u $ 384 fF
xa1 d1 h na na sg13_lv_pmos w=2u l=0.5u $ 28 uS, 0.067 of the input pair, so the hold moves 15 mV for 1 mV
xa2 d2 vcm na na sg13_lv_pmos w=2u l=0.5u $ fixed side of the auxiliary pair
xat na pb vdd vdd sg13_lv_pmos w=5.6u l=0.5u $ 3.5 uA, reaches +-8.5 mV at the input
.ends onez_zcd_store

.subckt onez_zcd vxa vxb vzc vcm sel sta stb arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss

* nmos bias mirror
* the resistor lifts the cascode gates 0.2 V above the mirror gates, so no extra branch is needed
xrb ibias nb vss rppd w=0.5u l=38u $ 19.5 kohm
xmnc0 nb ibias nx0 vss sg13_lv_nmos w=8u l=0.5u $ cascode of the reference
xmnb0 nx0 nb vss vss sg13_lv_nmos w=8u l=2u $ 1.25 uA/um keeps vdsat low for the 0.39 V pin
xmnc1 ibsa ibias nx1 vss sg13_lv_nmos w=8u l=0.5u $ cascode, current source a
xmnb1 nx1 nb vss vss sg13_lv_nmos w=8u l=2u $ 10 uA to current source a
xmnc2 ibsb ibias nx2 vss sg13_lv_nmos w=8u l=0.5u $ cascode, current source b
xmnb2 nx2 nb vss vss sg13_lv_nmos w=8u l=2u $ 10 uA to current source b
xmnc3 pb ibias nx3 vss sg13_lv_nmos w=8u l=0.5u $ cascode of the pmos bias
xmnb3 nx3 nb vss vss sg13_lv_nmos w=8u l=2u $ 10 uA for the pmos bias

* pmos bias, 10 uA in 16u
xmpd pb pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 $ reference of every pmos source
* the tail drains swing with vx, and without the capacitor their kick on pb lasts for ns
xcpb pb vdd cap_cmim w=10u l=10u $ 150 fF

* input pairs, one per summing node, both always biased
* switching a tail off moved the released vx by 12 mV (gate channel charge), so the pairs stay on
* and the select acts on the second stage
xta ta pb vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 $ 40 uA, in triode at ss_cold (33 uA there)
xm1a o1a vxa ta ta sg13_lv_pmos w=20u l=0.13u ng=2 $ gm/id 20.6, 413 uS; small drains for the o1 pole
xm2a o1b ra ta ta sg13_lv_pmos w=20u l=0.13u ng=2 $ reference side of pair a
xtb tb pb vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 $ as xta
xm1b o1c vxb tb tb sg13_lv_pmos w=20u l=0.13u ng=2 $ as xm1a
xm2b o1d rb tb tb sg13_lv_pmos w=20u l=0.13u ng=2 $ as xm2a

* preamp loads, gain 8.5 (6.6 at ff_hot, 10.3 at ss_cold)
* rppd keeps the o1 pole within 20% over the corners, which bounds the ff_hot noise bandwidth
xla o1a vss vss rppd w=0.5u l=40u $ 20.6 kohm, o1 near 0.41 V
xlb o1b vss vss rppd w=0.5u l=40u $ as xla
xlc o1c vss vss rppd w=0.5u l=40u $ as xla
xld o1d vss vss rppd w=0.5u l=40u $ as xla

* offset stores, the auxiliary pairs on the preamp outputs
xsa ra vzc vcm sta o4 o1a o1b pb ha vdd vss onez_zcd_store $ store of pair a
xsb rb vzc vcm stb o4 o1c o1d pb hb vdd vss onez_zcd_store $ store of pair b

* second stage, one input pair per preamp, the tail steered by sel
* a deselected pair's source is pulled to vss, so that it carries no current into d3 or x2
xt2 s2 pb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 $ 25 uA
xsel selb sel vdd vss sg13g2_inv_2 $ drives the steering and pull-down gates
xsw2a s2a sel s2 vdd sg13_lv_pmos w=4u l=0.13u $ tail to pair a while sel is low
xsw2b s2b selb s2 vdd sg13_lv_pmos w=4u l=0.13u $ tail to pair b while sel is high
xpda s2a sel vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeps the idle source defined
xpdb s2b selb vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xpda
xm3a d3 o1a s2a s2a sg13_lv_pmos w=4u l=0.13u $ 192 uS, 3 fF on o1
xm4a x2 o1b s2a s2a sg13_lv_pmos w=4u l=0.13u $ output side of pair a
xm3b d3 o1c s2b s2b sg13_lv_pmos w=4u l=0.13u $ as xm3a
xm4b x2 o1d s2b s2b sg13_lv_pmos w=4u l=0.13u $ as xm4a
xm7 d3 d3 vss vss sg13_lv_nmos w=1u l=0.26u $ small gates for the mirror pole
xm8 x2 d3 vss vss sg13_lv_nmos w=1u l=0.26u $ mirror output

* threshold inverters
* the feedback resistor holds x2 at the trip point of the first inverter
xthr x2 x2 o3 pb vdd vss onez_zcd_thr $ a cell of its own for the loop bench
* o4 falls at the trip through xn4 at full strength; the pb source only limits its rise and the crowbar
xs4 s4 pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ 6.25 uA
xn4 o4 o3 vss vss sg13_lv_nmos w=2u l=0.13u $ pulls o4 down at the trip
xp4 o4 o3 s4 vdd sg13_lv_pmos w=2u l=0.13u $ lets xs4 through while o3 is low

* trip latch, arm or a store of pair a resets it
xarm armb arm sta vdd vss sg13g2_nor2_1 $ keeps the latch armed through a store of a
xl1 t o4 n2 vdd vss sg13g2_nand2_1 $ set side
xl2 n2 t armb vdd vss sg13g2_nand2_1 $ reset side
xtr trip n2 vdd vss sg13g2_inv_1 $ trip output

* current steering enables
* the complements take o4 directly, one gate ahead of ena and enb
xia xfab xfa vdd vss sg13g2_inv_1 $ window a inverted
xib xfbb xfb vdd vss sg13g2_inv_1 $ window b inverted
xea ena xfab t vdd vss sg13g2_nor2_2 $ drives 30 fF of switch gate
xeab enab xfa o4 n2 vdd vss sg13g2_nand3_1 $ one gate after o4
xeb enb xfbb t vdd vss sg13g2_nor2_2 $ as xea
xebb enbb xfb o4 n2 vdd vss sg13g2_nand3_1 $ as xeab

.ends onez_zcd
