Design failures
===============

Each entry is a failure met while building Onez, with its cause and the fix that the design now
carries.

Mid-rail switches at 1.08 V
---------------------------
A transmission gate at 0.5 V has about 35 kohm*um at ss_cold (``design/tables/switch_ss_cold.csv``),
because both devices sit near threshold with body effect. A 100 ohm sampling switch would have needed
350 um of NMOS, whose junctions alone would have made the load on the ramp level-dependent. The
sampling, ext, reset and reference switches are bootstrapped (Vgs = vdd), which gives 0.96 to
1.14 kohm*um from 0.25 to 0.75 V. The preset switches at 0.12 and 0.185 V are plain NMOS.

Slow sub-ADC comparator at ss_cold
----------------------------------
The PMOS-input StrongARM needs 2.3 ns to resolve 1 mV at the 0.5625 V threshold at ss_cold
(``benches/blocks/cmp_decision.sp``), against the 1.5 ns of the first timing plan, because its input
pair has only about 0.5 V of gate drive at 1.08 V. The timing generator now places the preset window
after the decision at every corner instead of at a fixed 3.5 ns.

Sampling-switch kick on the sub-ADC input
-----------------------------------------
With the comparators strobed after the sampling switches opened, the turn-off of the bootstrapped gate
(from vin + vdd to 0) pulled the node that the comparators read by up to 0.2 V, and a 0.5 V input
decided D = -1. Because the sample is fixed when the summing-node switch opens, the comparators now
strobe right after that, and the sampling switches open only once the comparators have decided.

Summing-node reset injection
----------------------------
Opening the bootstrapped reset switch left the MDAC output 11.9 mV high at tt. A dummy NMOS on the
summing node, driven from the complement, takes the channel charge back.

Cascode bias of the current source
----------------------------------
With only the 16 kohm bias resistor behind it, the cascode gate of ``onez_isrc`` was disturbed by each
steering edge for several ns and the turn-on took 3 ns. A 1 pF ``cap_cmim`` now holds it.

Detector delay
--------------
The first detector (a select switch and three resistor-loaded stages) took 3.0 to 3.6 ns from the
crossing to the steering edge, so the trim could not bring the overshoot down to 25 mV within its
current range. The second used two input pairs with steered drains and an inverter threshold stage.
It reached 1.4 ns at tt and 1.9 ns at ss_cold, but its offset sigma rose to 2.5 mV because of a
mirror stage after a preamp gain of 3. Switching a pair's tail off instead of steering its drains
moved the released summing node by 12 mV, and half-size dummy switches at the select made the
disturbance worse (6 mV). A third cut with a gain-6 preamp and a current-comparison back end reached
1.17 mV but 2.1 to 2.5 ns, and did not trip at ff_hot. Resizing the second cut bought offset only with
delay (1.29 mV at 2.05 ns, 0.91 mV at 3.0 ns), because the stage-2 gates load the preamp outputs.
The second cut stays in place, and the stage offset sigma is listed as unmet.

Operating point at ss_cold
--------------------------
With the clock low at dc, MDAC A's transfer window was open in the operating point, so its output and
summing node floated with the current source driving them, and the solver ended in nan at ss_cold.
The benches now hold the clock and ``p0`` high at dc (the logic resets ``p0`` high too, so A tracks
``vin`` and no transfer window is open), give nodesets to the floating summing nodes and bottom
plates, and add ``rshunt=1e10``.

Input history at ss_cold
------------------------
At ss_cold a level converted after the far end of the range reads about 2 LSB off, and the endpoint
INL is 3.4 LSB. MDAC A tracks ``vin`` through 5 kohm into about 1.4 pF for 45 ns, 6.2 time
constants, so 0.2% of the step from its previous state remains. The early end of h9 (below) is the
fix that the plan kept in reserve.

Simulation cost
---------------
The analog core is about 580 PSP transistors, and with a 10 ps maximum step a 100 ns cycle took
about 140 s of CPU. A 50 ps step cut that by 2.7 and moved the residue of two inputs by 0.12 mV at most,
and 100 ps by 3.8 with 0.04 mV; 200 ps moved it by 6 mV. The stage benches used 50 ps at first, and whole
conversions 100 ps, and the stage bench measures one residue a clock period.

Stage bench over its time-out in CI
-----------------------------------
In a whole CI run, with about 26 ngspice processes on 8 cores, the stage bench had not finished at tt
after its 30 minutes: it simulated 6460 ns in 12 runs, and its longest chain was two trim rounds and
two rounds of residue runs, 2420 ns. The fault run then found the residue row failing without the
fault, and CI took 66 minutes. The trim search now runs codes 0, 8 and 15 side by side in one round
and takes the code nearest the crossing of the line through the two that bracket zero; code 8 at
0.5 V is the offset before trim, in place of a 17-input sweep; the residue inputs run in five runs of
at most seven levels; and the stage, offset_mc and power benches use a 100 ps step. At tt the stage bench
fell from 31 to 13.8 CPU minutes, with the same trim code and the offset and residue within 0.05 mV
(signoff sim stage at tt, before and after).

Convert bench over its CPU budget
---------------------------------
The convert bench takes 66.9 CPU minutes at tt against a budget of 60 (one farm-bench run of
the schematic at e6f3a75). A
conversion process averages a 40 ps step with a 100 ps maximum, about four Newton iterations a step,
and spends 80% of its time in the PSP model (perf). A looser trtol and trap integration were each
faster by 16 to 19% but moved the sampled input or the residue by 0.2 mV, so neither was taken. The
overrun is listed in ``signoff/pending``.

Late tap of the early h9
------------------------
The first late tap for the early end of h9 was an RC delay of the inverted clock with a time
constant near 45 ns. Inside a 50 ns half-period the RC node never reached the rails, so its rising
delay came out at 10 ns and its falling delay at 39 ns (tt), and the h9 transfer window closed
before it had opened. The tap is now a timer whose capacitor a switch empties while the clock is
high, so each half-period starts from vss. Its spread over the corners (17 ns at ff_hot to 44 ns at
ss_cold) is too wide to end every transfer on time, so h9 ends on the detector's trip and the timer
is only the time-out for a residue that never trips (``benches/blocks/tgen_timing.sp``).

Floating summing node of B in the early h9
------------------------------------------
The first early h9 also released B's summing-node switch when A began to track ``vin``. B's plates
then followed the step of ``outb`` from A's last residue to ``vin``, up to 0.47 V, and its summing
node swung far below vcm while the detector's input pair on it shares a bias with A's. The history
row read 0.34 mV at tt and 1.73 mV at ff_hot. B's summing node now stays held through the early h9
and floats only from h0, once ``outb`` has settled, and the same stage runs give 0.16 and 0.03 mV.

Tracking time after the early h9 at ss_cold
--------------------------------------------
With ``onez_mdac`` and ``onez_isrc`` extracted, ``vin`` settles into about 2.1 pF through the 5 kohm
source (a time constant of 10.6 ns at ss_cold, against about 7.3 ns for the schematic), and the
history row read 1.18 mV at ss_cold. A's h9 window opened 16.9 ns after the edge, a long h9 ramp
tripped near 32 ns, B's tenth decision took 4.4 ns more, and A tracked for about 63 ns, so
0.25% of a 0.47 V step was left. A short h9 ramp leaves A about 10 ns longer to track, which is why
0.26 V after 0.74 V is the worst case. The h9 preset is now short, because the h9 residue only feeds
the tenth decision, B's decision wait matches the other decisions, and the h1 after an early h9
starts about 7 ns later at ss_cold. Together they add about 13 ns of tracking at ss_cold, and the
history row moved from 1.18 to 0.32 mV there (stage bench, extracted cells), still over its 0.25 mV.
Decks of the bench's two history pairs alone give 0.07 and 0.05 mV at tt and ff_hot. The h1 delay cannot grow further, because the
stage bench reads A's sample within 10 ns of the edge, and the rest of the load on ``vin`` is A's own
1 pF, its wiring and the switch junctions, which the timing cannot remove.

Extracted cells in the transient benches
----------------------------------------
Magic writes each finger of the interdigitated mirror (235 fingers in each current source) and of
every multi-finger switch as a transistor of its own, and a stage run with ``onez_isrc`` and
``onez_mdac`` extracted took 2.8 times the CPU of the schematic. ``scripts/merge_fingers.py`` joins
fingers with the same terminals, model and length into one device with their widths, areas and
perimeters added and ``ng`` set to their count, and keeps every capacitor. The main configuration
simulates that netlist (31 transistors in the current source and 79 in the MDAC, as in the
schematics), and signoff checks that it matches the schematic and carries Magic's capacitance.

Shared detector input, first cut
--------------------------------
A detector with one PMOS input pair for both summing nodes, switched onto ``vxa`` or ``vxb`` by NMOS
switches that connect 1.2 ns after the clock edge and park the gate on ``vzc`` between transfers,
reached 1.13 mV of detector offset sigma and 212 / 163 / 331 uV of noise (tt / ss_cold / ff_hot),
with trim codes 5 / 5 / 7 at ``vzc`` 0.45 V and presets of 0.075 and 0.01 V. Its residue error was
2.85 / 1.78 / 2.60 mV and the stage offset sigma 2.50 mV (schematic, stage and offset_mc benches of
that time), because the detector's delay depends on how far below ``vzc`` a ramp starts, and the low
presets widen that range. A bootstrapped select before it took 0.55 ns to turn on at ss_cold, longer
than the next MDAC stays held, and spread the gate's charge onto the released summing node. Neither
is taken; the two-pair detector stays, and the shared input is still to be built.

Trim range with the extracted cells
-----------------------------------
With ``onez_mdac`` and ``onez_isrc`` extracted, the wiring on ``vx`` and ``out`` (79 and 73 fF
against 10 and 40 fF estimated) raised the charging current that each corner needs by about 30%:
73 uA at ss_cold and about 143 uA at ff_hot. The law of 40 + 6.67 uA a code put ff_hot at code 15,
and a ratio of 1.96 fits codes 3 to 12 only with a step near 8 uA or more. The step first became 9.33 uA
(14 mirror fingers for the least significant leg, 40 to 180 uA). A leg of 14 fingers cannot be
split into five palindromic rows, each of which needs an even count, so the rows are now point
reflections of each other around a palindromic middle row. At 180 uA the code-15 droop at ss_cold rose to 0.97%, and the
output cascode (160 um) and both steering switches (16 um) were widened, which brings it to 0.34%
on the extracted cell. The stage bench then found codes 11 at ff_hot and 4 at ss_cold (580900f,
gear integration).

Once ``onez_zcd`` was drawn, its wiring added 0.3 to 0.35 ns of delay (1.62 ns against 1.37 ns at tt,
2.28 against 1.93 ns at ss_cold), and the current that each corner needs fell by about 18%. The law
is now 33.3 + 8 uA a code (50 fingers fixed, 12 for the least significant leg, 245 in all), which
keeps the relative step near 13% at ss_cold, where the current is lowest, so that the offset after
trim stays within about 1.6 mV. The stage bench finds codes 6 / 3 / 11 at tt / ss_cold / ff_hot
(ffec6e9, all three cells extracted). The first drawing of the detector, in one row under long
lanes, had added 0.8 to 1.05 ns, which left no trim law that met both the transfer time at ss_cold
and the trim resolution; the detector is now drawn in two rows with its signal path on short lanes.

A lower detector threshold was tried against the single-row drawing first: ``vzc`` 0.46 V with the
presets 32 mV lower (0.153 and 0.088 V), so that the larger overshoot budget would keep the current
up. At tt the trim code came out at 6 and the transfer at 11.8 ns, but the offset step between codes
grew with the budget (4.4 mV a code at tt, 5 mV at ss_cold), the offset after trim reached 2.37 mV
at ss_cold and the residue 1.26 / 2.25 mV at tt / ss_cold (stage bench, all three cells extracted,
one run each). ``vzc`` stays at 0.475 V.

First conversion after reset at ss_cold
---------------------------------------
In one of the four processes of the convert bench at ss_cold, 0.516 V read 557 against an ideal 544
while the other first conversions lay 4 or 5 codes high. The benches hold the clock high at the
operating point, and there the co-simulated logic has not yet reset, so ``p0`` is low and B's
transfer window is open. With the detector's latch untripped in that process, B's current source
drove ``outb`` to vdd, and its mirror drain sat at vdd. When the transient started, that drain fell
by 0.2 V and pulled the large mirror gate with it, which the 10 uA reference restores only over
about 0.5 us. B's ramp then ran at 49.9 mV/ns against A's 40.5 mV/ns in h2 of the first conversion,
B's residues lay 15 mV high in h2 and 9.5 mV high in h8, and 13 codes were lost. B's window now also
closes once the clock has been high for longer than a half-period (a timer of about 70 ns at ff_hot), so
no current source drives a floating output at the operating point. The first conversion of that
process's deck, rerun alone with this timing generator, read 549.

Level dependence of A's residue at ss_cold
------------------------------------------
At ss_cold A's output error falls as the output rises above about 0.55 V, by about 1.7 mV from
0.27 to 0.72 V with the extracted cells and 1.1 mV with the schematic. The ramp slows there (37.1
mV/ns up to 0.53 V, 35.8 mV/ns at 0.68 V, extracted, code 5), and the overshoot after the trip, near
50 mV at the output, shrinks with it. The current source runs out of headroom at 1.08 V: as the
output rises from 0.53 to 0.69 V, the steering switch can drop no less, the cascode drain ``s``
rises from 0.714 to 0.764 V (the cascode keeps 0.11 V across it) and the mirror drain ``a`` by
4 mV, and the charge that those two large nodes take comes out of the ramp. Holding the PMOS halves
of the receiving MDAC's sampling switches off, whose channel was the other suspect, left the error at
0.74 V unchanged (-3.46 against -3.47 mV). With the extracted cells the grid sample at 0.74 V also
comes 0.35 V after the previous level, ``vin`` is still 6 mV from its level and rising at the sample,
and that point reads 0.6 mV lower than the same level settled. The attempts on ``onez_isrc`` follow in the
next section.

Residue at the ends of the range, and cascode switches
------------------------------------------------------
What was run: closed-loop decks of the stage bench's fixture with one level a run and A's first
residue after its h0 read (nine levels from 0.26 to 0.74 V, outputs 0.27 to 0.73 V), the core of
ffec6e9 with ``onez_mdac`` and ``onez_zcd`` extracted, ``onez_isrc`` extracted or on schematic, and
trim codes 6 / 3 / 11 (tt / ss_cold / ff_hot). The figure is the largest deviation of A's output error
from its mean over the nine. These decks are a study run by hand; the rows' figures are the stage
bench's. Beside them, an isolated deck drove ``onez_isrc`` from the detector's kit gates (``nor2_2``
and ``nand3_1``) into 1.5 pF and stopped it at the load's crossing with no delay.

The steering switch has its gate at 0 V, so it stays in saturation only while the output lies below
the PMOS threshold (about 0.45 V at ss_cold, 0.3 V at ff_hot) and is in triode above, where its
source ``s`` follows the output (0.65 to 0.77 V at ss_cold, 0.57 to 0.77 V at ff_hot). No width
moves that point. In the isolated deck the current at the trip falls by 7 / 8 / 7 % from 0.27 to
0.74 V, because ``s`` and the mirror drain take charge from the ramp, and the charge after the trip
rises by 1.0 / 0.9 / 1.2 mV at the output, because the switch turns off later from a higher source
and releases more channel charge. At ss_cold the first term wins and the top of the range reads low;
at ff_hot the second wins and it reads high. At ff_hot the lowest output also reads 0.5 mV below the
next; its ramp lasts 2.6 ns, with the summing node starting 72 mV below the trip point, and that was
not pursued. The stage bench's worst ss_cold sample (1.52 mV in CI) is the grid sample at 0.74 V
after a full unit at 0.68 V: A's tracking from its a3 state leaves ``vin`` 6 mV short of its level,
and in the nanosecond before the summing-node switch opens ``vin`` and ``vx`` are kicked by 2 to 3
mV (a rerun of that deck with the reset switch's gate saved). With ``vin`` settled, the closed-loop
decks give 0.87 mV there.

A current source whose steering switches are its cascodes (``spice/onez_isrc_cascode_switch.sp``, not
included by the core) removes the switch from triode: the separate cascode goes, each switch's gate
moves between vdd and a bias ``ibd`` from the replica branch, and the source of the switch is the mirror
drain. Two attempts were run on its schematic in the extracted core:

============================================  ====================  ====================  ====================  ====================
Figure (closed-loop decks, codes 6 / 3 / 11)  present, extracted    present, schematic    cascode switches      with ``xcc``
============================================  ====================  ====================  ====================  ====================
largest deviation of A's error                0.22 / 0.87 / 1.30    0.79 / 0.33 / 2.24    0.21 / 0.68 / 0.52    0.22 / 0.65 / 0.77
mean error of A at the output                 -0.5 / -3.0 / -0.6    +1.4 / -1.6 / +2.4    +9.5 / +6.4 / +13.4   +3.7 / +1.2 / +7.2
longest transfer at ss_cold                   19.6 ns               19.6 ns               20.8 ns               20.8 ns
============================================  ====================  ====================  ====================  ====================

Values in mV at tt / ss_cold / ff_hot. The DC droop at code 15 of both attempts is 0.35 / 0.49 /
0.32 %. The first attempt (32 um switches, a 128 um bias resistor) made the ff_hot top flat, but the
gate-drain overlap of the switch puts charge on the output at turn-off (11.8 to 12.2 against 6.9 to
7.8 mV of overshoot with no detector delay at ss_cold in the isolated deck, with a 112 um resistor),
so the trim must lower the current, and the mirror drain rises 34 mV over the output range (the
switch's gain is about 14), so the ramp runs 3 % below its DC current. The second adds 2.5 um of MIM
from ``en`` to the output, which takes that charge back, but the transfer at ss_cold code 3 stays at
20.8 ns, over the 20 ns of the settle row, so neither is taken. At ss_cold the bias has no room
left: code 3 needs the mirror drain 0.1 V above the top output, code 15 raises it by 50 mV while the
mirror needs about 0.15 V, and a 112 um resistor gave code 3 its room (0.52 mV at ss_cold) where the
droop at code 15 is already 0.55 % at 120 um and 1.32 % at 96 um; 16 um switches gave 0.96 % at code
15, and 0.18 um switches left the current 5 % low at 0.74 V at ss_cold. Left: a wider ``vzc`` margin
or a shorter detector delay to buy back the transfer time, and the short ramps at ff_hot.

Model against the transistors
-----------------------------
The agreement bench compares the model's residues with the core's at code 8 at tt. A first version
gave A the source's level as its input, and A's residues in the full units then read 2 to 6.5 mV
below the model's: in those units A tracks ``vin`` in h0 alone, after its a3 residue, and the input is
still settling from A's previous state when the sample is fixed. The model's memory term stands for
the early h9 of real conversions instead, so the bench now feeds each transfer the input that the
transistors sampled. The overshoot was then fitted in three ways, all on the same runs: a line in the
current through codes 0 and 15 left B 0.97 mV off (computed by hand from the runs), a parabola through
codes 0, 8 and 15 left 0.69 mV at the top of the output range, and the same with a slope against the
output level, from a second unit at 0.74 V, left 5.7 mV, because A's slope, fitted once across codes
whose currents differ by 4.6 times, was carried into every code alike. The parabola is kept. The
model's current follows the dc sweep of ``onez_isrc``, which hardly falls over the output range,
while the transistors' ramp slows at its top, so the model reads high there.

SNDR at ff_hot
--------------
The model bench gives 52.20 / 54.41 / 48.34 dB at tt / ss_cold / ff_hot (803c312, parameters from the
extracted cells), so ff_hot misses the 50 dB row. Each residue there carries 1.12 mV rms at the
output, and nearly all of it is the detector's 506 uV of input noise (the noise row's `.noise`
estimate) over the summing node's 0.457 share of C2; kT/C adds 0.14 mV. The model's linearity is
not the limit: its histogram INL is 0.30 LSB there. The fix lies in the detector's noise, which the
resized two-pair cut brought to 269 uV at ff_hot, but that cut missed the residue row and is not
taken, so none is made yet. The model's circuit fault, aimed at this row, cannot be judged until it
passes.

Stage offset over mismatch
--------------------------
The offset_mc bench was run again with the kit's mismatch left in one cell and removed everywhere
else (``mm_ok=0`` on every other kit device, ``scripts/mismatch_only.py``), with the same 20 seeds,
code 8 at tt, and ``onez_mdac`` and ``onez_isrc`` extracted. The kit draws its mismatch whether or
not ``mm_ok`` is set, so each seed keeps the draws of the cell that is left, and seed 1 with every
cell left reproduced signoff's first sample exactly.

============================  ========  ========  =========
Mismatch left in              A (mV)    B (mV)    B - A (mV)
============================  ========  ========  =========
every cell (CI run, 139769f)  2.66      2.47      2.26
``onez_zcd``                  2.67      2.63      2.24
``onez_isrc``                 0.09      0.07      0.12
``onez_mdac``                 0.16      0.15      0.23
============================  ========  ========  =========

The whole spread is the detector's. A dc sweep of its trip point over the same seeds split it
further (sigma for A / B in mV): second stage 1.54 / 1.43, input pairs 1.27 / 1.00, steering cascodes
with the bounding resistors 1.14 / 0.96, threshold inverters 0.90 / 0.74, bias 0.77 / 0.36 and
preamp loads 0.67 / 0.43. A cascode's threshold mismatch moves its source, and the bounding resistor
turns that into a pair current. The first shared-input cut was not split, but since the current
sources and MDACs add less than 0.2 mV here, its 2.50 mV of stage sigma against 1.13 mV of static
detector offset most likely also came from inside the detector (select and park switches, or the
start-dependent delay).

A resized two-pair cut (``spice/onez_zcd_resized.sp``, not included by the core; sizes from
``design/size_zcd_resized.py``) has 96u/0.4u input pairs on 35 uA tails, 8u/0.26u steering
cascodes, a 46 kohm bounding resistor, an 8u/0.4u over 3u/0.8u second stage and threshold inverters
of twice the width. Its longer delay lowers every trim code, so ``vzc`` moved to 0.47 V. It met both
offset rows, but it is not taken, because the residue error rose at every corner and the offset
after trim left its window at ss_cold. In the table the detector figures are block benches on the
schematic, and the stage figures are the stage and offset_mc benches with ``onez_mdac`` and
``onez_isrc`` extracted. The present cut's figures are from the CI run of 139769f, except its
detector offset, delay and current (block benches on this commit). The resized cut's block benches
ran with ``vzc`` at 0.47 V, and its loop run with 20 fF on ``x2`` and its own xn4/xp4 as the load.

============================================  ===============================  ===============================
Figure                                        Resized cut                      Present cut
============================================  ===============================  ===============================
detector offset sigma, 20 samples at tt       1.18 mV                          2.13 mV
delay, crossing to steering edge              1.93 / 2.33-2.49 / 1.52-1.71 ns  1.36 / 1.93-1.98 / 0.49-0.98 ns
detector noise (``noise``)                    188 / 142 / 269 uV               332 / 245 / 541 uV
detector supply current (``zcd_offset``)      199 / 136 / 306 uA               155 / 115 / 225 uA
threshold loop phase margin                   52.1 / 58.7 / 52.4 deg           58.0 / 61.9 / 59.8 deg
trim code                                     6 / 5 / 8                        9 / 5 / 15
transfer                                      13.2 / 15.5 / 10.5 ns            10.6 / 15.4 / 7.0 ns
offset before trim (code 8)                   5.67 / 10.65 / 0.28              -1.66 / 5.72 / -14.32
offset after trim                             -1.27 / 2.45 / 0.73              0.29 / -0.88 / -1.29
residue error                                 1.13 / 2.62 / 1.71               0.50 / 1.59 / 0.61
history                                       0.22 / 1.39 / 0.05               0.16 / 1.18 / 0.03
offset sigma A / B / B - A, 20 samples at tt  1.31 / 1.29 / 1.31               2.66 / 2.47 / 2.26
============================================  ===============================  ===============================

Figures with three values are at tt / ss_cold / ff_hot, in mV unless marked. The ff_hot code came
down from 15 to 8, because the resized cut's delay varies less over the corners. At ss_cold the
offset after trim is B's, 2.0 mV above A's: the mean of B minus A, 0.3 mV in the present cut
(mismatch in the current sources only), rose to 1.5 mV at tt (offset_mc) and about 2 mV at ss_cold,
and one trim code cannot remove it. The residue rose most at the ends of the range. At tt, ``vx`` of
A ends up to 0.6 mV lower at both ends of the range than at mid range. The pairs' gate capacitance
on ``vx`` has tripled, but it is not the main cause: the same cut with 64u/0.4u pairs gave 0.97 mV
of residue at tt (code 6, offset after trim -1.94 mV, history 0.20 mV, transfer 13.1 ns), and the
slower detector itself is the next suspect. The doubled threshold inverters draw most of the added
current. The power bench was not run. B minus A still has 1.3 mV of sigma, because the pairs are not
shared.

The convert bench in a checkout whose path holds capitals
---------------------------------------------------------
On a clean clone under a path with capital letters the convert bench gave no code. ngspice lowercases
the path in ``d_cosim``'s ``sim_args``, so Icarus could not open the compiled logic ("Unable to open
input file"); the co-simulator then reported 0 inputs and 0 outputs and the logic never ran, and in
one of the four processes at ss_cold ngspice slept for over an hour with 2 s of CPU until its
time-out. A short deck reproduced both: the warning of mismatched port counts in one run, and a
sleeping process with no warning in another. Fix: ``onez/cosim.py`` copies the compiled logic into
each run folder as ``onez_seq.vvp`` and the deck names it relative to that folder, which is ngspice's
working folder; ``onez/sim.py`` reads ngspice's output as it is printed and stops a run at once on
Icarus's "Unable to open input file" or on mismatched co-simulator port counts.
``tests/test_cosim.py`` runs a short co-simulated deck from a folder whose path holds capitals, and
checks that the old absolute path stops within a minute. A clean-clone CI run of e016420, before the
fix, under a folder with capitals, again gave no code at tt; that of 75a40c5, after it, under another
such folder, converted at every corner.

Layout builds at once on the kit's PCell library
------------------------------------------------
In the clean-clone CI run of 22aa25a the C2 fault's build stopped in ``layout/onez_layout.py`` with
FileNotFoundError on ``/tmp/via_stack_code_pre.py``, so the faults check counted it as an error
rather than a catch. While it is imported, the kit's PCell library writes each preprocessed module
to the temp folder under a fixed name, imports it and deletes it, and signoff builds the fault copies
side by side, so one build deleted another's file. Six copies of the old script started together,
three times over, failed 3 times in 18. Fix: the layout script imports the library with
``tempfile`` pointed at a folder of its own. The same six-copy trial then failed 0 times in 18, and
the three cells' polygons, references and labels equal those of the old script.
