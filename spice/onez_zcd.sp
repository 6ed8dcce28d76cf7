* threshold inverter, held at its trip point by the feedback resistor
.subckt onez_zcd_thr x2 fb o3 vdd vss
xn3 o3 x2 vss vss sg13_lv_nmos w=0.5u l=0.3u
xp3 o3 x2 vdd vdd sg13_lv_pmos w=1u l=0.3u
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
* dummy fingers at the ends of the mirror and cascode rows, where each device is drawn as two 4 um fingers
xmdn0 vss vss vss vss sg13_lv_nmos w=4u l=2u
xmdn1 vss vss vss vss sg13_lv_nmos w=4u l=2u
xmdc0 vss vss vss vss sg13_lv_nmos w=4u l=0.5u
xmdc1 vss vss vss vss sg13_lv_nmos w=4u l=0.5u

* pmos bias, 5 uA per 8u finger
xmpd pb pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
* the tail drains swing with vx, and without the capacitor their kick on pb lasts for ns
xcpb pb vdd cap_cmim w=10u l=10u

* input pairs, one per summing node, both always biased
* switching a tail off moved the released vx by 12 mV (gate channel charge), so the drains are steered instead
xta ta pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 $ 30 uA
xm1a pa1 vxa ta ta sg13_lv_pmos w=32u l=0.4u ng=4 $ 13 um2 for 0.9 mV sigma, l=0.4u for the transit time
xm2a pa2 vzc ta ta sg13_lv_pmos w=32u l=0.4u ng=4
xtb tb pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
xm1b pb1 vxb tb tb sg13_lv_pmos w=32u l=0.4u ng=4
xm2b pb2 vzc tb tb sg13_lv_pmos w=32u l=0.4u ng=4
* dummy fingers at the ends of each pair, tied to the tail that biases the well
xmda0 ta ta ta ta sg13_lv_pmos w=8u l=0.4u
xmda1 ta ta ta ta sg13_lv_pmos w=8u l=0.4u
xmdb0 tb tb tb tb sg13_lv_pmos w=8u l=0.4u
xmdb1 tb tb tb tb sg13_lv_pmos w=8u l=0.4u

* drain steering
* the cascodes hold the pair drains at the same level whether they feed the loads or vss,
* so the released vx keeps its charge when sel moves
xca1 o1a sel pa1 vdd sg13_lv_pmos w=4u l=0.13u
xca2 o1b sel pa2 vdd sg13_lv_pmos w=4u l=0.13u
xda1 vss selb pa1 vdd sg13_lv_pmos w=4u l=0.13u
xda2 vss selb pa2 vdd sg13_lv_pmos w=4u l=0.13u
xcb1 o1a selb pb1 vdd sg13_lv_pmos w=4u l=0.13u
xcb2 o1b selb pb2 vdd sg13_lv_pmos w=4u l=0.13u
xdb1 vss sel pb1 vdd sg13_lv_pmos w=4u l=0.13u
xdb2 vss sel pb2 vdd sg13_lv_pmos w=4u l=0.13u
xsel selb sel vdd vss sg13g2_inv_2
* the resistors keep the idle side of a pair conducting, which bounds the preamp swing
xrppa pa1 pa2 vss rppd w=0.5u l=60u $ 31 kohm
xrppb pb1 pb2 vss rppd w=0.5u l=60u

* preamp loads
xra o1a c1 vss rppd w=0.5u l=28u $ 14.4 kohm, gain 3 with the bounding resistor
xrb1 o1b c1 vss rppd w=0.5u l=28u
xrc c1 vss vss rppd w=1u l=10u $ 2.6 kohm, sets the common mode near 0.3 V

* differential to single-ended
xt2 s2 pb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 $ 20 uA
xm3 d3 o1a s2 s2 sg13_lv_pmos w=6u l=0.3u
xm4 x2 o1b s2 s2 sg13_lv_pmos w=6u l=0.3u
xm7 d3 d3 vss vss sg13_lv_nmos w=2u l=0.5u
xm8 x2 d3 vss vss sg13_lv_nmos w=2u l=0.5u

* threshold inverters
* the feedback resistor holds x2 at the trip point of the first inverter, which xn4/xp4 copy
xthr x2 x2 o3 vdd vss onez_zcd_thr
xn4 o4 o3 vss vss sg13_lv_nmos w=1u l=0.3u
xp4 o4 o3 vdd vdd sg13_lv_pmos w=2u l=0.3u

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
