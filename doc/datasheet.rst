Onez datasheet
==============

Onez is a 10-bit, 2 MS/s cyclic ADC on IHP SG13G2 for the multiplexed output of a 32-channel neural
recording chip, which it converts at 20 kS/s per channel. Two comparator-based switched-capacitor
(CBSC) stages pass the residue back and forth and share one zero-crossing detector. Each stage
presets its output to a level chosen by its 1.5-bit sub-ADC, ramps it with a switched PMOS current
source until the detector trips, and the trim pins set that current so that the overshoot after the
trip cancels the detector's early margin. The logic sequences the ten decisions of a conversion and
applies the redundancy correction.

Block diagram
-------------

::

    vin --5 kohm--> ext switch (h0) --+
                                      |
          +---------------------------+ outb              outa
          |     +------------------+        +------------------+
          +---->| MDAC A           |------->| MDAC B           |----+
                | isrc A, sadc A   |        | isrc B, sadc B   |    |
                +--------+---------+        +--------+---------+    |
                         | vxa                       | vxb          |
                         +---------> onez_zcd <------+              |
          ^                          (trip steers the current off)  |
          +---------------------------------------------------------+
     onez_tgen: phases from clk          onez_seq: sequencing, 1.5-bit correction

Ports
-----

========================  ==========  =================================================================
Port                      Direction   Description
========================  ==========  =================================================================
``vdd``, ``vss``          supply      1.08 to 1.32 V for the analog blocks and the logic
``clk``                   input       10 MHz, 50% duty
``rst_n``                 input       reset, active low
``vin``                   input       0.25 to 0.75 V, from a 5 kohm source
``vrefp``, ``vcm``,       input       0.75, 0.50 and 0.25 V, each at most 50 ohm of source impedance
``vrefn``
``vcmx``                  input       summing-node reset reference, 0.50 V, on its own wire
``vthp``, ``vthn``        input       sub-ADC thresholds, 0.5625 and 0.4375 V
``vzc``                   input       detector threshold, 0.475 V
``vpre_hi``, ``vpre_lo``  input       preset voltages, 0.185 and 0.12 V
``ibias``                 input       10 uA pushed into the pin
``trim3`` to ``trim0``    input       charging-current trim code (see Trim)
``dout9`` to ``dout0``    output      conversion result, straight binary
``valid``                 output      high for one clock period when ``dout`` is new
``sync``                  output      high while MDAC A tracks ``vin``; the channel multiplexer switches
                                      on its fall
========================  ==========  =================================================================

Operating conditions
--------------------

===============================  =====================================================
Condition                        Range
===============================  =====================================================
supply                           1.08 to 1.32 V
temperature                      0 to 85 C
input                            0.25 to 0.75 V (0.5 Vpp around 0.5 V), 5 kohm source
clock                            10 MHz, one conversion every 10 half-periods (2 MS/s)
===============================  =====================================================

The corners judged are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, worst-case passives) and
ff_hot (ff, 1.32 V, 85 C, best-case passives).

Timing
------

A conversion takes ten half-periods, h0 to h9. MDAC A samples ``vin`` in h0, and its sample is fixed
0.6 ns after the falling edge that starts h1 (3.0 / 4.8 / 7.5 ns at ff_hot / tt / ss_cold after an
early h9). A then forms residues in h1, h3, h5, h7 and h9 while ``clk`` is low, and B in h2 to h8
while it is high. B takes the tenth decision on A's h9 residue once that transfer has tripped, and A
then tracks ``vin`` until the next h1. ``dout`` and ``valid`` change at the falling edge that starts
h1 of the following conversion, so a code appears one conversion after its sample. ``sync`` falls
1.8 / 2.8 / 4.5 ns (ff_hot / tt / ss_cold) after A's sample is fixed, from the CI run of 5cc9c3e.

After reset (``rst_n`` low) ``p0`` is high, so A tracks ``vin`` and B never transfers, and ``dout``
and ``valid`` are 0. When ``rst_n`` is released with the supply and ``ibias`` settled, the first
code follows the first full conversion after the release. In the convert bench, which starts from an
operating point with the supply already settled, the first conversion of each of its four processes
follows reset, and those codes lie within the INL figures below (CI run of 5cc9c3e). After the
supply rises, the first conversions give wrong codes while the bias of the current sources settles.
This was seen in conversions of the whole ADC on transistors with the supply ramped from 0 V, which
no bench of the project repeats and whose view of the drawn cells was not recorded. The time the
bias takes to settle has not been characterized.

Electrical characteristics
--------------------------

Each figure names its run and view. *Extracted* means ``onez_mdac``, ``onez_isrc`` and ``onez_zcd``
as Magic's extraction of their drawn layout, with ``onez_cmp``, ``onez_tgen`` and the kit gates as
schematics. *Model* means the real-number model with parameters taken from the extracted cells at
the same corner.

=============================================  ==========  ===============  ===============  ===============  ==================
Characteristic                                 View        tt               ss_cold          ff_hot           Run
=============================================  ==========  ===============  ===============  ===============  ==================
INL against an endpoint line, 16 levels        extracted   0.87 LSB         2.0 LSB          1.67 LSB         CI, 5cc9c3e
codes at 0.26 and 0.74 V, from 20 and 1003     extracted   2 LSB            8 LSB            3 LSB            CI, 5cc9c3e
stage offset after trim                        extracted   -0.35 mV         -1.47 mV         -0.42 mV         CI, 5cc9c3e
stage offset before trim (code 8)              extracted   5.49 mV          14.53 mV         -8.15 mV         CI, 5cc9c3e
offset sigma, 20 samples, A / B                extracted   2.58 / 3.13 mV                                     CI, 5cc9c3e
residue error after offset removal             extracted   0.45 mV          1.52 mV          1.14 mV          CI, 5cc9c3e
charge transfer time, longest                  extracted   13.0 ns          19.7 ns          8.15 ns          CI, 5cc9c3e
change of a sample after a far h9 state        extracted   0.10 mV          0.49 mV          0.03 mV          CI, 5cc9c3e
SNDR, 5.005 kHz at -0.18 dBFS                  model       52.20 dB         54.41 dB         48.34 dB         model bench, 803c312
ENOB                                           model       8.38 bits        8.74 bits        7.74 bits        from the SNDR
SNDR, 65536 codes, 163 cycles                  model       52.25 dB         54.43 dB         48.38 dB         records, 803c312
DNL, 262144-code sine histogram                model       0.19 LSB         0.20 LSB         0.22 LSB         records, 803c312
INL, 262144-code sine histogram                model       0.19 LSB         0.97 LSB         0.30 LSB         records, 803c312
residue noise at the stage output              model       0.69 mV rms      0.51 mV rms      1.12 mV rms      model bench, 803c312
detector input noise (estimate from .noise)    extracted   312 uV           230 uV           506 uV           CI, 5cc9c3e
model against transistors, residue             model       0.69 mV                                             agreement, 8f4ad09
supply power, logic included                   extracted   468 uW                                             CI, 5cc9c3e
=============================================  ==========  ===============  ===============  ===============  ==================

The specification's limits are 3 LSB of INL, +-2 mV of offset after trim, 2 mV of offset sigma,
1 mV of residue error, 20 ns of transfer, 50 dB of SNDR (56 dB stretch), 480 uW and a model within
0.5 mV of the transistors. Unmet rows stand in ``signoff/pending`` with their records: the offset
sigma of both MDACs, the residue at ss_cold and ff_hot, the input history at ss_cold, the SNDR at
ff_hot and the model's agreement. The schematic figures and earlier runs are in the README's
results table.

The records (``make records``) ran on the parameters of the model bench runs at 803c312 and found
no missing code at any corner. The model's linearity is better than the transistors' (0.87 / 2.0 /
1.67 LSB over 16 levels), because its overshoot follows the dc current of the current source, which
hardly falls over the output range; see the agreement row.

.. image:: onez_inl.png

The 16-level INL at each corner, extracted core, from the CI run of ca32502 (``scripts/plots.py``).

.. image:: onez_spectrum.png

The model's spectrum at tt, from the same run.

.. image:: onez_transfer.png

A's transfer of 0.74 V at tt and code 6, extracted core, from the wave bench of
``datasheet/trim.toml`` at 6eaaa1a: the sample is fixed, the output is preset to 0.185 V, the
current source ramps it while ``ena`` is high, and the detector stops it as ``vxa`` reaches its
threshold, 12.9 ns after the transfer window opened.

From the model at tt and the power at tt, the Walden figure of merit P / (2^ENOB fs) is 703 fJ a
conversion step and the Schreier figure SNDR + 10 log(fs / 2P) is 145.5 dB.

Power by block
--------------

Over the first conversion after reset at tt (1.2 V, 27 C, 0.4 V input, trim code 8), extracted core,
from the power bench at 55af17a (``signoff sim signoff/onez.toml power --corner tt``; the CI run of
75a40c5 gave the same figures). Each block
takes its supply through an ammeter of its own (``scripts/split_supplies.py`` writes the hierarchy
with a supply net per block); both MDACs share each of their blocks' ammeters.

=============================================  ==========  =====================================================
Block                                          Power       What draws it
=============================================  ==========  =====================================================
current sources ``onez_isrc``, both            263.5 uW    always on, 97 uA each at code 8, with mirrors 
zero-crossing detector ``onez_zcd``            127.6 uW    preamp tails, second stage, threshold inverters, bias
timing generator ``onez_tgen``                 31.6 uW     phases, strobes and windows from the clock
MDAC switches ``onez_mdac``, both              13.9 uW     bootstrapped and reference switch drivers
logic ``onez_seq`` on kit cells                13.1 uW     sequencing and correction, synthesized
bias pin, 10 uA at ``vdd``                     12.0 uW     the chip's bias generator, counted at the rail
sub-ADC comparators ``onez_cmp``, four         4.2 uW      StrongARM latches and SR latches
sub-ADC decoders, kit gates                    2.0 uW      decision to switch-select gates
**total**                                      **467.8**   the ``power`` row, at most 480 uW
=============================================  ==========  =====================================================

The ammeters account for the whole supply current: total less the blocks is 0.0002 uW. The current
sources take 56% and the detector 27%, which leaves 12 uW at tt for any change in either.

Layout
------

.. image:: onez_cells.png

The three drawn cells on one scale, from the top: ``onez_isrc`` (21965 um2), ``onez_mdac`` (41586 um2)
and ``onez_zcd`` (20665 um2), as ``layout/onez_layout.py`` draws them at ffec6e9, pictured by
``layout/snapshot.py``. DRC and LVS pass for each in its own configuration (CI run of c44db9e). One
ADC holds one ``onez_zcd`` and two each of ``onez_isrc`` and ``onez_mdac``; ``onez_cmp``,
``onez_tgen`` and the logic are not drawn here (the logic's own routed block is 119.6 um by 119.6 um,
from the OpenROAD flow).

Channel-to-channel memory
-------------------------

A samples ``vin`` from its h9 state, the residue and reference of the previous channel's conversion.
After a full-scale step (a stand-in h9 at 0.26 V against one at 0.74 V, then 0.74 V) the sample moves
by 0.10 / 0.49 / 0.03 mV at the input (tt / ss_cold / ff_hot, extracted, CI run of 5cc9c3e), against
0.25 mV in the specification, so ss_cold misses by about half an LSB.

Over-range
----------

Inputs below 0.25 V give code 0 and inputs above 0.75 V give code 1023: the logic bench converts 0,
0.249, 0.751 and 1 V on the model with ideal parameters and checks both ends (``logic`` bench,
b7a6c28). The transistors were not run beyond the input range.

Trim
----

The trim code sets the charging current at 33.3 + 8 uA a code. It is found at each corner by the
trim search of ``scripts/trim_codes.py``, which runs the stage bench's search (codes 0, 8 and 15 at
0.5 V, B after A and A after B) and writes the table below. A die's code must be chosen at the
supply and temperature at which it runs, and each code in the table holds only at its own corner. A
code found at 27 C and 1.2 V and then held does not keep the stage offset within +-2 mV at the ends
of the supply and temperature ranges, and on a fast die at 85 C and 1.32 V it puts the lowest inputs
at code 0. This was seen in conversions of the whole ADC with the drawn cells extracted and a held
code, which no bench of the project repeats, because the stage and convert benches run each corner
at its own code. The nominal code lies between 3 and 12 at every corner, so that three sigma of
mismatch stays inside the 16 codes.

.. include:: trim_codes.rst
