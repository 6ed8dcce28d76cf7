.subckt onez_tgen_rc in out vdd vss
.param rl=10u
xdrv n1 in vdd vss sg13g2_inv_1
xr n1 n2 vss rhigh w=0.5u l={rl}
xc n2 vss cap_cmim w=8.1u l=8.1u $ 100 fF; rc sets the delay, the inverters only square it up
xsq out n2 vdd vss sg13g2_inv_1
.ends onez_tgen_rc

.subckt onez_tgen clk p0 rsta trka rstb trkb xsb stba stbb prea preb refa refb xfa xfb sel arm vdd vss
* clock and taps
xc0 c clk vdd vss sg13g2_buf_2
xda a c vdd vss sg13g2_dlygate4sd3_1 $ summing-node switch opens, which fixes the sampled charge
xds s a vdd vss sg13g2_dlygate4sd3_1 $ strobe once the top plate floats, so kickback cannot reach the sample
* the sampling switches open only after the comparators have decided, because their turn-off kick
* moves the node that the comparators read by up to 0.2 V
xdb s b vdd vss onez_tgen_rc rl=6u $ 2.3 ns for 1 mV at ss_cold
xdp1 p1 b vdd vss sg13g2_dlygate4sd3_1
xdp p p1 vdd vss sg13g2_dlygate4sd3_1 $ two cells keep 0.5 ns between one mdac opening and the other closing
xde p e vdd vss onez_tgen_rc rl=22u $ preset settles to 0.1 mV before the arm releases
xdf1 f1 e vdd vss sg13g2_dlygate4sd3_1
xdf f f1 vdd vss sg13g2_dlygate4sd1_1
xdg1 g1 f vdd vss sg13g2_dlygate4sd3_1
xdg g g1 vdd vss sg13g2_dlygate4sd3_1 $ 0.5 ns between the preset switch opening and the current at ff_hot
xpn pn p vdd vss sg13g2_inv_1
xp0n p0n p0 vdd vss sg13g2_inv_1

* mdac a works while clk is low
xrsta rsta a p vdd vss sg13g2_and2_1
xtrka trka b p vdd vss sg13g2_and2_1
xstba stba s f vdd vss sg13g2_nor2b_1
xprea prea p f vdd vss sg13g2_nor2b_1
xrefa refa p a vdd vss sg13g2_nor2_1
xxfa xfa g c vdd vss sg13g2_nor2_1

* mdac b works while clk is high. In h0 it only decides while vin is driven onto its output, and its
* c1 floats to keep b's share of the load on vin small.
xrstb rstb a p vdd vss sg13g2_nor2_1
xtrkb trkb b p vdd vss sg13g2_nor2_1
xstbb stbb f s vdd vss sg13g2_nor2b_1
xpreb preb f pn p0 vdd vss sg13g2_nor3_1
xrefb refb p a p0n vdd vss sg13g2_and3_1
xxfb xfb g c p0n vdd vss sg13g2_and3_1
xxsb xsb trka p0 vdd vss sg13g2_and2_1

* detector select and arm
xsel sel c vdd vss sg13g2_buf_2
xarm arm p e vdd vss sg13g2_xor2_1

.ends onez_tgen
