.subckt onez_isrc ib out en enb t0 t1 t2 t3 vdd vss

* reference branch
* the mirror unit is a 3 um x 3 um finger (0.667 uA), so every ratio below is a whole finger count
xmr ar vg vdd vdd sg13_lv_pmos w=45u l=3u ng=15 $ 10 uA, 135 um2 for 0.3 % sigma at code 8
xmrc vg ib ar ar sg13_lv_pmos w=8u l=0.26u ng=1 $ one finger, 1/20 of the output cascode
* the resistor drop sets the mirror drain 0.15 to 0.2 V below vdd at every corner
xrb vg ib vss rppd w=1u l=64u
* 1 pF holds the cascode gate; with only the 16 kohm resistor behind it, switching steps disturbed it for ns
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

* cascode
xmc s ib a a sg13_lv_pmos w=160u l=0.26u ng=20 $ 0.21 to 0.96 uA/um over the codes, keeps the droop under 0.5 % at ss_cold

* steering pair
* the switch width trades the ss_cold droop at code 15 against the gate load on the en and enb drivers
xso out enb s vdd sg13_lv_pmos w=16u l=0.13u ng=4
* the dump switch copies the output switch and drains straight to vss, so in saturation it holds s at
* the same level as the output switch does at preset and s hardly moves at turn-on
xsd vss en s vdd sg13_lv_pmos w=16u l=0.13u ng=4

.ends onez_isrc
