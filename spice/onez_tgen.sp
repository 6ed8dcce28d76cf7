.subckt onez_tgen_rc in out vdd vss
.param rl=10u
xdrv n1 in vdd vss sg13g2_inv_1
xr n1 n2 vss rhigh w=0.5u l={rl}
xc n2 vss cap_cmim w=8.1u l=8.1u $ 100 fF; rc sets the delay, the inverters only square it up
xsq out n2 vdd vss sg13g2_inv_1
.ends onez_tgen_rc

.subckt onez_tgen_late c out vdd vss
.param rl=40u
* the timer node starts from vss at every falling edge, so its delay does not depend on the last period
xr vdd n1 vss rhigh w=0.5u l={rl}
xc n1 vss cap_cmim w=11.5u l=11.5u $ 200 fF
xrst n1 c vss vss sg13_lv_nmos w=1u l=0.13u
xsq n2 n1 vdd vss sg13g2_inv_1
xout out n2 vdd vss sg13g2_inv_1
.ends onez_tgen_late

.subckt onez_tgen clk p0 p9 trip rsta trka rstb trkb xsb stba stbb prea preb refa refb xfa xfb sel arm sync sta stb vdd vss
* clock and taps
xc0 c clk vdd vss sg13g2_buf_2

* h1 after an early h9 starts late, so that a tracks vin longer. The flop takes p9 at the rising
* edge of h0, and the chain start ck then falls a delay cell later than c
xlng lng c p9 vdd vdd vss sg13g2_dfrbpq_1
xdx c cx vdd vss onez_tgen_rc rl=15u $ 7 ns at ss_cold keeps a's sample within 10 ns of the edge
xck ck cx lng c vdd vss sg13g2_a21o_1
xda a ck vdd vss sg13g2_dlygate4sd3_1 $ summing-node switch opens, which fixes the sampled charge
xds s a vdd vss sg13g2_dlygate4sd3_1 $ strobe once the top plate floats, so kickback cannot reach the sample
* the sampling switches open only after the comparators have decided, because their turn-off kick
* moves the node that the comparators read by up to 0.2 V
xdb s b vdd vss onez_tgen_rc rl=6u $ 2.3 ns for 1 mV at ss_cold
xdp1 p1 b vdd vss sg13g2_dlygate4sd3_1
xdp p p1 vdd vss sg13g2_dlygate4sd3_1 $ two cells keep 0.5 ns between one mdac opening and the other closing
xde p el vdd vss onez_tgen_rc rl=22u $ preset settles to 0.1 mV before the arm releases
* the h9 residue only feeds the tenth decision, so its preset is short and a tracks vin sooner
xde9 p es vdd vss onez_tgen_rc rl=8u
xem e el es p9 vdd vss sg13g2_mux2_1
xdf1 f1 e vdd vss sg13g2_dlygate4sd3_1
xdf f f1 vdd vss sg13g2_dlygate4sd1_1
xdg1 g1 f vdd vss sg13g2_dlygate4sd3_1
xdg g g1 vdd vss sg13g2_dlygate4sd3_1 $ 0.5 ns between the preset switch opening and the current at ff_hot
xpn pn p vdd vss sg13g2_inv_1
xp0n p0n p0 vdd vss sg13g2_inv_1

* h9 ends early while p9 is high: once a's h9 transfer has tripped (or at the d30 time-out, for an
* over-range residue that never trips) b takes the tenth decision on outa at l9, b stops tracking at
* l9d and a tracks vin from l9dd through h0. The trip counts only once the window is open, because
* the latch still holds b's trip until the arm pulse. c enters the last gate directly so that l9 has
* fallen before p9 rises after the falling edge.
xd30 c d30 vdd vss onez_tgen_late rl=60u $ after the slowest transfer, 44 / 30 / 17 ns at ss_cold / tt / ff_hot
xtg tg g trip vdd vss sg13g2_nor2b_1
xl9x l9x tg d30 vdd vss sg13g2_or2_1
xl9n l9n l9x c p9 vdd vss sg13g2_o21ai_1
xl9 l9 l9n vdd vss sg13g2_inv_1
xd9 l9 l9s vdd vss onez_tgen_rc rl=6u $ 2.3 ns for 1 mV at ss_cold, as for the other decisions
xl9d l9d l9 l9s vdd vss sg13g2_and2_1
xd9d l9dw l9d vdd vss sg13g2_dlygate4sd3_1 $ b's switches open before a's close
xl9dd l9dd l9d l9dw vdd vss sg13g2_and2_1

* mdac a works while clk is low
xrsta rsta a p l9dd vdd vss sg13g2_a21o_1
xtrka trka b p l9dd vdd vss sg13g2_a21o_1
xstba stba s f vdd vss sg13g2_nor2b_1
xprea prea p f vdd vss sg13g2_nor2b_1
xrefa refa p a l9d vdd vss sg13g2_nor3_1
xxfa xfa g c l9 vdd vss sg13g2_nor3_1

* mdac b works while clk is high. In h0 it only decides while vin is driven onto its output, and its
* c1 floats to keep b's share of the load on vin small.
* b's summing node stays held through the early h9, so its plates do not follow the step of outb
* from a's last residue to vin, which kicked the detector's bias
xrstb rstb a p vdd vss sg13g2_nor2_1
xtrkb trkb b p l9d vdd vss sg13g2_nor3_1
* b strobes in its own half, except in h0 after an early h9, and once at l9
xstb0 sb0 f s vdd vss sg13g2_nor2b_1
xstb9 sb9 l9d l9 vdd vss sg13g2_nor2b_1
xstbb stbb sb0 l9n sb9 vdd vss sg13g2_a21o_1
xpreb preb f pn p0 vdd vss sg13g2_nor3_1
xrefb refb p a p0n vdd vss sg13g2_and3_1
xxfbo xfbo g c p0n vdd vss sg13g2_and3_1
* b's window also closes once the clock has been high for longer than a half-period. At the
* operating point p0 from the logic may still be low, and an open window with the detector latch
* untripped drove b's output to vdd and left its mirror slow to recover
xcn cn c vdd vss sg13g2_inv_1
xdh cn held vdd vss onez_tgen_late rl=240u $ about 70 ns at ff_hot, never reached in a 50 ns half
xxfb xfb held xfbo vdd vss sg13g2_nor2b_1
xxsb xsb trka p0 l9dd vdd vss sg13g2_a21o_1

* sync falls with a's sampling switches, after its summing-node switch has fixed the sample
xsync sync xsb vdd vss sg13g2_buf_1

* detector stores: a in h0, b in the early h9 once a has tripped and b has taken the tenth decision.
* in reset the logic holds p0 and p9 high, so every clock period is an h9 and an h0 and both pairs
* store, b whether or not a's transfer tripped. b's store waits for ck, which after an early h9 stays
* high into h1 while p9 and l9d fall, so no store or select glitch follows the edge.
xsbo sbo trip p0 l9d vdd vss sg13g2_o21ai_1
xstb stb sbo ck vdd vss sg13g2_nor2_1
xcd cd c vdd vss sg13g2_dlygate4sd1_1
xsta sta cd p9 vdd vss sg13g2_and2_1

* detector select: b while clk is high, except in h0, and during b's store. the select moves a
* delay cell after the clock, so that b's store has ended when it leaves b
xp9n p9n p9 vdd vss sg13g2_inv_1
xselm selm stb p9n cd vdd vss sg13g2_mux2_1
xsel sel selm vdd vss sg13g2_buf_2
xarm arm p e vdd vss sg13g2_xor2_1

.ends onez_tgen
