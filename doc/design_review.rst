Design review
=============

The plan was read by reviewers who had no part in it, each working concrete cases through it with
numbers. Every finding is listed below with the fix that the design carries and the run that covers
it. Findings 17 and 18 come from a second reading of the plan, and findings 19 to 24 from a review of
the first landing. Findings 25 to 28 come from a review of the detector re-plan and are listed once
that re-plan is in the core. Finding 29 comes from conversions of the whole ADC on transistors with
a held trim code and with a rising supply. Where no run covers a finding yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 1 kohm gates between the current and C2 lag the output by 0.7 ns, and their 25% change over
       the range moves the overshoot with the output level
     - high
     - The current enters C2's bottom plate directly. Sampling, reference, reset and ext switches
       are bootstrapped, so the sampling switch is 60 to 70 ohm at ss_cold and the three reference
       switches agree within 6%.
     - ``stage`` residue sweep at every corner; MDAC block bench ``mdac_switch``
   * - 2
     - With ``vpre_hi`` at 0.25 V the lowest D = +1 target starts only 11 mV below the threshold
     - high
     - ``vpre_hi`` is 0.185 V and ``vpre_lo`` 0.12 V, so every ramp starts 130 mV or more below its
       target.
     - ``stage`` cases at 0.4376 and 0.5626 V and with the thresholds moved by -30 mV (outputs down
       to 0.33 V); the crossings run covers the blocks alone (``mdac_transfer``, ``cmp_decision``)
   * - 3
     - 5 kohm-class gates on 1 pF leave 5 mV of a 0.5 V step between channels
     - high
     - Bootstrapped sampling and ext switches (under 100 and 250 ohm at ss_cold). In h0 MDAC B's C1
       floats, so B adds only its C2 in series with its summing node to the load on ``vin``.
     - ``convert`` levels in alternating order
   * - 4
     - Moving the detector select onto a floating summing node shares charge with it
     - medium
     - The select moves at the clock edge while the new summing node is still held at vcm. Both
       detector input pairs stay biased and the select steers their drains, so no gate charge moves.
     - ``stage``: every residue of B and every h3 residue of A follows a transfer of the other MDAC
   * - 5
     - Adding one before the shift turns ``acc`` = 1023 into code 1024
     - medium
     - The code is ``(acc + 1024) >> 1`` with ``acc`` within +-1023.
     - ``convert`` end levels; the logic bench with cases at +-1023 is not built yet
   * - 6
     - With 20 mV of margin and 1.5 ns of delay the slow corner needs 45 uA and 23 ns of transfer
     - high
     - ``vzc`` is 0.475 V and the trim spans 50 to 130 uA in 16 codes.
     - ``stage`` ``transfer_ns`` and ``trim_code`` at every corner
   * - 7
     - 16 levels at a 10 ps step cost 77 to 102 CPU minutes a corner
     - high
     - Four processes for every long bench, a maximum step of 100 ps in every transient bench, a
       trim search of one round of three runs side by side (two in the convert bench), and
       ``minutes`` on each long bench.
     - CPU time of each bench, in the README
   * - 8
     - A true sigma of 1.6 mV exceeds 2 mV in one run in ten of 20 samples
     - medium
     - The offset budget aims at 1.4 mV.
     - ``offset_mc``
   * - 9
     - Both current sources run at all times, and the first budget counted one
     - medium
     - Both are counted, 407 uW in all against 480 uW.
     - ``power``
   * - 10
     - A first-stage residue error returns up to twice in later cycles, so 1 mV leaves no margin
     - medium
     - 0.6 mV at the output is budgeted, and the current holds within 0.5% from 0.25 to 0.76 V
       (0.42% at ss_cold and code 15 in ``isrc_dc``).
     - ``stage`` residue and ``convert``
   * - 11
     - The model had no path for the fixed summing-node offset or for noise
     - medium
     - The model takes ``td_eff``, the fixed offset and the noise from block runs.
     - none yet; the model is not built
   * - 12
     - C1 and C2 switched only when the transfer opened, so the preset shared charge and the detector
       began every transfer tripped
     - high
     - C1 goes to ``vr`` when the preset window opens, and the detector latch is re-armed at its end.
     - ``stage`` cases at the lowest D = +1 and D = 0 targets
   * - 13
     - The trim could not reach the slow corner
     - high
     - As finding 6.
     - ``stage`` at ss_cold; the crossings run covers the blocks alone, and the stage bench was
       not run at ss with 1.08 V and 85 C
   * - 14
     - Two bench inputs sat exactly on the sub-ADC thresholds
     - medium
     - Inputs run from 0.26 to 0.74 V in 30 mV steps, residues are judged with the decision that the
       transistors took, and inputs 0.1 mV either side of each threshold accept either residue.
     - ``stage``
   * - 15
     - A 1 kohm preset switch left 8 mV of the preset step, which ate the redundancy
     - medium
     - The preset switches are under 500 ohm (190 to 330 ohm in ``mdac_switch``).
     - ``stage`` runs with ``vthp`` and ``vthn`` moved by 30 mV
   * - 16
     - A samples the input from its h9 state and keeps 1.9 LSB of it
     - medium
     - The switch sizes of finding 1, and A tracks ``vin`` from inside h9 (finding 23).
     - ``convert`` levels ordered by the farthest h9 state; ``history`` row
   * - 17
     - The sampling current of the idle MDAC returns through ``vcm``, which is also the D = 0
       reference, so with 50 ohm the D = 0 residues end 3 mV low
     - high
     - The summing-node reset has its own pin ``vcmx`` and wire. Each reference may have at most
       50 ohm of source impedance, and both benches drive every reference through 50 ohm and a
       shared 5 ohm wire. With the reset moved onto the ``vcm`` wire, four stage inputs at tt
       (0.41 to 0.59 V) gave D = 0 residues 3.3 mV below the D = +-1 ones; with ``vcmx`` they
       agree within 0.3 mV (stage body at 198097b).
     - ``stage`` residue, which mixes D = 0 and D = +-1 inputs
   * - 18
     - Swapped or stuck decision wires give codes on a falling or flat line, which the endpoint fit
       accepts
     - high
     - ``convert`` also reports ``end_error_lsb``, the distance of the codes at 0.26 and 0.74 V from
       the ideal 20 and 1003, and the project's own row ``convert_ends`` holds it to 12 LSB at
       every corner.
     - ``convert_ends`` row; ``tests/test_measure.py``
   * - 19
     - The trim estimate never returned a code that it had simulated, so offsets
       {0: -10, 8: 0.1, 15: 12} gave code 7, one code (1.8 mV) from the crossing at 7.9
     - high
     - ``measure.estimated_trim`` rounds the zero crossing of the line through the two simulated
       codes that bracket zero, over all 16 codes.
     - ``tests/test_measure.py``: crossings at 0.2, 7.9, 8.1 and 14.8 with both signs of slope
   * - 20
     - A's output was read at h1 + 49 ns of the first cycle alone, while B takes its sample later
       and A's error after a transfer of B differs from that at h1
     - medium
     - Each output is read when the next MDAC's summing-node switch opens (A's at the fall of
       ``rstb``, B's at the fall of ``rsta``) and judged against its own sampled input and the
       decision of its own sub-ADC. Offsets come from B after A and from A after B.
     - ``stage`` (each level runs A in h1, B in h2 and A in h3); ``tests/test_stagebench.py``
   * - 21
     - MDAC B was never measured, and one trim code serves both detector input pairs
     - medium
     - ``stage`` reports the worse of A and B for offset, residue and transfer time, and each
       MDAC's own figures beside them. ``offset_mc`` prints B's offset and B minus A, and the
       project row ``offset_b_sigma`` holds B's sigma to 2 mV.
     - ``stage``; ``offset_mc`` with the rows offset_sigma, offset_b_sigma and the printed
       offset_difference_sigma
   * - 22
     - ``sync`` fell before A's sample was fixed
     - high
     - ``sync`` comes from the timing generator and falls with A's sampling switches, 1.8 / 2.8 /
       4.5 ns after A's summing-node switch has opened (ff_hot / tt / ss_cold).
     - project row ``sync_after_sample`` (at least 1 ns) on the ``timing`` bench at every corner;
       ``convert`` moves ``vin`` on the fall of ``sync`` through a register and the 5 kohm source
   * - 23
     - The level order of the convert bench did not reach the worst input history
     - high
     - A tracks ``vin`` from inside h9 (``p9``), from the detector's trip in h9 on, while B's summing
       node stays held. The stage bench samples 0.26 V after a start at 0.74 V and at 0.26 V, and
       0.74 V after 0.26 V and 0.74 V, with that early h9, and the project row ``history`` holds the
       change to 0.25 mV at the input. The convert bench orders its levels so that each follows
       a level whose ideal h9 state lies far from it, and prints that state.
     - ``history`` row on ``stage.history_mv``; ``convert`` levels ordered by the farthest h9 state
   * - 24
     - Block benches named absolute paths of one machine
     - low
     - The block benches are signoff decks on ``benches/blocks/blocks.toml`` (``tgen.toml`` for the
       timing generator), outside ``signoff/``, so CI does not run them.
     - the crossings run (``make crossings``) uses them
   * - 29
     - A trim code found at 27 C and 1.2 V and then held misses the offset row, and the first
       conversions after power-up give wrong codes
     - medium
     - The datasheet's Trim and Timing sections state both limits.
     - no run
