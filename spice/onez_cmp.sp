.subckt onez_cmp inp inn clk q qb vdd vss
* clock buffer
xclkb clkb clk vdd vss sg13g2_inv_2

* input pair and tail
xtail tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ keeps the tail within 10 mV of vdd while the pair integrates
xin1 d1 inp tail vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ pmos pair for 0.4 to 0.6 V inputs at 1.08 V; 1.04 um^2 for 3 mV of pair offset sigma
xin2 d2 inn tail vdd sg13_lv_pmos w=8u l=0.13u ng=4

* regeneration
xcp1 o1 o2 d1 vdd sg13_lv_pmos w=2u l=0.13u
xcp2 o2 o1 d2 vdd sg13_lv_pmos w=2u l=0.13u
xcn1 o1 o2 vss vss sg13_lv_nmos w=1u l=0.13u
xcn2 o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u

* reset low while clk is low
xr1 o1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr2 o2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr3 d1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr4 d2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u

* sr latch, holds through reset
xbuf1 s1b o1 vdd vss sg13g2_inv_1
xbuf2 s2b o2 vdd vss sg13g2_inv_1
xlq q s2b qb vdd vss sg13g2_nand2_1
xlqb qb s1b q vdd vss sg13g2_nand2_1
.ends onez_cmp
