* onez_isrc_cascode_switch: a candidate current source whose steering switches are its cascodes.
* It is not included by the core. It was studied as the third attempt on the residue row and not taken,
* because its longer transfer at ss_cold fails the settle row (doc/failures.rst, "Residue at the ends
* of the range"). Ports and trim legs are those of onez_isrc; the sizes below the trim legs were chosen
* from DC sweeps at tt, ss_cold and ff_hot of the resistor length (64 to 136 um), the switch width (8 to
* 48 um) and length (0.13 to 0.2 um), against the droop at code 15 and the headroom at code 3.
.subckt onez_isrc_cascode_switch ib out en enb t0 t1 t2 t3 vdd vss

* reference branch
* the mirror unit is a 3 um x 3 um finger (0.667 uA), so every ratio below is a whole finger count
xmr ar vg vdd vdd sg13_lv_pmos w=45u l=3u ng=15 $ 10 uA, 135 um2 for 0.3 % sigma at code 8
xmrc vg ib ar ar sg13_lv_pmos w=4u l=0.13u ng=1 $ replica of the switch cascodes: 1/8 of 32 um, the density of 80 uA
* 128 um puts the mirror drain 0.26 to 0.30 V below vdd at ss_cold code 3: droop at code 15 stays under 0.5 %
* at every corner (0.35 / 0.49 / 0.32 %), and the switch keeps 0.08 V at 0.74 V of output
xrb vg ib vss rppd w=1u l=128u
* 1 pF holds the replica's gate, as in onez_isrc
xcb vdd ib cap_cmim w=26u l=26u

* fixed 33.3 uA
xm40 a vg vdd vdd sg13_lv_pmos w=150u l=3u ng=50

* trim legs, switched at the gate
xmt0 a g0 vdd vdd sg13_lv_pmos w=36u l=3u ng=12 $ 8 uA a code, so 33.3 to 153.3 uA puts every corner's nominal code within 3 to 12
xmt1 a g1 vdd vdd sg13_lv_pmos w=72u l=3u ng=24
xmt2 a g2 vdd vdd sg13_lv_pmos w=144u l=3u ng=48
xmt3 a g3 vdd vdd sg13_lv_pmos w=288u l=3u ng=96

* dummy fingers at both ends of the five mirror rows
xmd0 vdd vdd vdd vdd sg13_lv_pmos w=3u l=3u
xmd1 vdd vdd vdd vdd sg13_lv_pmos w=3u l=3u
xmd2 vdd vdd vdd vdd sg13_lv_pmos w=3u l=3u
xmd3 vdd vdd vdd vdd sg13_lv_pmos w=3u l=3u
xmd4 vdd vdd vdd vdd sg13_lv_pmos w=3u l=3u
xmd5 vdd vdd vdd vdd sg13_lv_pmos w=3u l=3u
xmd6 vdd vdd vdd vdd sg13_lv_pmos w=3u l=3u
xmd7 vdd vdd vdd vdd sg13_lv_pmos w=3u l=3u
xmd8 vdd vdd vdd vdd sg13_lv_pmos w=3u l=3u
xmd9 vdd vdd vdd vdd sg13_lv_pmos w=3u l=3u

* trim gate select
xit0 tb0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xjt0 tb0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnt0 vg t0 g0 vss sg13_lv_nmos w=0.5u l=0.13u
xpt0 vg tb0 g0 vdd sg13_lv_pmos w=0.5u l=0.13u
xut0 g0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

xit1 tb1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xjt1 tb1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnt1 vg t1 g1 vss sg13_lv_nmos w=0.5u l=0.13u
xpt1 vg tb1 g1 vdd sg13_lv_pmos w=0.5u l=0.13u
xut1 g1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

xit2 tb2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xjt2 tb2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnt2 vg t2 g2 vss sg13_lv_nmos w=0.5u l=0.13u
xpt2 vg tb2 g2 vdd sg13_lv_pmos w=0.5u l=0.13u
xut2 g2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

xit3 tb3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xjt3 tb3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnt3 vg t3 g3 vss sg13_lv_nmos w=0.5u l=0.13u
xpt3 vg tb3 g3 vdd sg13_lv_pmos w=0.5u l=0.13u
xut3 g3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* steering pair: each switch is the cascode of the mirror while it is on, its gate at ibd, so it stays
* in saturation to the top of the output range and its source does not follow the output
xso out gso a vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ 16 um left code 15 at ss_cold with 0.96 % droop
xsd vss gsd a vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ copies xso, so the mirror drain keeps its level in the dump state
* gate drivers between vdd (off) and ibd (on)
xpo gso en vdd vdd sg13_lv_pmos w=2u l=0.13u
xno gso en ibd vss sg13_lv_nmos w=2u l=0.13u
xpd gsd enb vdd vdd sg13_lv_pmos w=2u l=0.13u
xnd gsd enb ibd vss sg13_lv_nmos w=2u l=0.13u
* the drivers' gate charge goes into ibd, which a 50 kohm resistor and 2.4 pF keep off the mirror gate
xri ib ibd vss rppd w=0.5u l=96u
xcd vdd ibd cap_cmim w=40u l=40u
* en falls as gso rises: 2.5 um of MIM takes back the charge that the gate-drain overlap of xso puts on
* the output at turn-off (overshoot with no detector delay 7.8 to 8.3 mV at ss_cold, 11.8 to 12.2 mV
* without it and with a 112 um resistor)
xcc out en cap_cmim w=2.5u l=2.5u

.ends onez_isrc_cascode_switch
