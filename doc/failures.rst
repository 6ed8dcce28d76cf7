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
and that point reads 0.6 mV lower than the same level settled. The mend lies in ``onez_isrc`` (more
headroom for the cascode and the steering switch at the top of the range) and is not made here.
