* resized cut of the two-pair detector, not included by the core; it expects vzc at 0.47 V (vzc_s in
* benches/core_fixture.sp), which keeps its trim codes within 3 to 12
* threshold inverter, held at its trip point by the feedback resistor
.subckt onez_zcd_thr x2 fb o3 vdd vss
xn3 o3 x2 vss vss sg13_lv_nmos w=1u l=0.3u $ 5.4 mV of trip point, 7.7 mV against xn4/xp4 before the gain of two stages
xp3 o3 x2 vdd vdd sg13_lv_pmos w=2u l=0.3u
xrf o3 fb vss rhigh w=0.5u l=15u $ 41 kohm
.ends onez_zcd_thr

.subckt onez_zcd vxa vxb vzc sel arm xfa xfb ibias ibsa ibsb ena enab enb enbb trip vdd vss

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

* pmos bias, 5 uA per 8u finger
xmpd pb pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
* the tail drains swing with vx, and without the capacitor their kick on pb lasts for ns
xcpb pb vdd cap_cmim w=10u l=10u

* input pairs, one per summing node, both always biased
* switching a tail off moved the released vx by 12 mV (gate channel charge), so the drains are steered instead
* 35 uA rather than 30 brings the ff_hot noise from 318 to 268 uV
xta ta pb vdd vdd sg13_lv_pmos w=56u l=0.5u ng=7 $ 35 uA
xm1a pa1 vxa ta ta sg13_lv_pmos w=96u l=0.4u ng=12 $ 38 um2, the largest term of the stage offset; l=0.4u for the transit time
xm2a pa2 vzc ta ta sg13_lv_pmos w=96u l=0.4u ng=12
xtb tb pb vdd vdd sg13_lv_pmos w=56u l=0.5u ng=7
xm1b pb1 vxb tb tb sg13_lv_pmos w=96u l=0.4u ng=12
xm2b pb2 vzc tb tb sg13_lv_pmos w=96u l=0.4u ng=12

* drain steering
* the cascodes hold the pair drains at the same level whether they feed the loads or vss,
* so the released vx keeps its charge when sel moves
* a cascode's threshold mismatch drives a current through the bounding resistor, which 4u/0.13u turned into
* 1.1 mV of offset, so they are four times the area
xca1 o1a sel pa1 vdd sg13_lv_pmos w=8u l=0.26u ng=2
xca2 o1b sel pa2 vdd sg13_lv_pmos w=8u l=0.26u ng=2
xda1 vss selb pa1 vdd sg13_lv_pmos w=8u l=0.26u ng=2
xda2 vss selb pa2 vdd sg13_lv_pmos w=8u l=0.26u ng=2
xcb1 o1a selb pb1 vdd sg13_lv_pmos w=8u l=0.26u ng=2
xcb2 o1b selb pb2 vdd sg13_lv_pmos w=8u l=0.26u ng=2
xdb1 vss sel pb1 vdd sg13_lv_pmos w=8u l=0.26u ng=2
xdb2 vss sel pb2 vdd sg13_lv_pmos w=8u l=0.26u ng=2
xsel selb sel vdd vss sg13g2_inv_2
* the resistors keep the idle side of a pair conducting, which bounds the preamp swing
xrppa pa1 pa2 vss rppd w=0.5u l=90u $ 46 kohm
xrppb pb1 pb2 vss rppd w=0.5u l=90u

* preamp loads
xra o1a c1 vss rppd w=0.5u l=28u $ 14.4 kohm, gain 5.3 with the bounding resistor
xrb1 o1b c1 vss rppd w=0.5u l=28u
xrc c1 vss vss rppd w=1u l=10u $ 2.6 kohm, sets the common mode near 0.3 V

* differential to single-ended
xt2 s2 pb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 $ 20 uA
xm3 d3 o1a s2 s2 sg13_lv_pmos w=8u l=0.4u ng=2 $ 1.8 mV, about 30 fF on each preamp output
xm4 x2 o1b s2 s2 sg13_lv_pmos w=8u l=0.4u ng=2
xm7 d3 d3 vss vss sg13_lv_nmos w=3u l=0.8u $ 3.1 mV referred to xm3
xm8 x2 d3 vss vss sg13_lv_nmos w=3u l=0.8u

* threshold inverters
* the feedback resistor holds x2 at the trip point of the first inverter, which xn4/xp4 copy
xthr x2 x2 o3 vdd vss onez_zcd_thr
xn4 o4 o3 vss vss sg13_lv_nmos w=2u l=0.3u
xp4 o4 o3 vdd vdd sg13_lv_pmos w=4u l=0.3u

* trip latch, arm high resets it
xarm armb arm vdd vss sg13g2_inv_1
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
