# Onez

Onez is a 10-bit, 2 MS/s cyclic ADC on IHP SG13G2 for the multiplexed output of a 32-channel neural
recording chip, which it digitizes at 20 kS/s per channel. It is built from two comparator-based
switched-capacitor (CBSC) stages that pass the residue back and forth. Each stage presets its output
node to a level chosen by its sub-ADC decision, so every ramp is short and ends near its target, and
a 4-bit trim of the charging current cancels the remaining overshoot. The supply is 1.08 to 1.32 V on
`sg13_lv` devices, over 0 to 85 C.

```
 vin --5 kohm--> xs (h0) --+
                           |
      +--------------------+ outb                outa
      |    +------------------+       +------------------+
      +--->| MDAC A           |------>| MDAC B           |----+
           | isrc A, sadc A   |       | isrc B, sadc B   |    |
           +--------+---------+       +---------+--------+    |
                    | vxa                       | vxb         |
                    +--------> onez_zcd <-------+             |
      ^                        (trip steers the current off)  |
      +-------------------------------------------------------+
 onez_tgen: phases from clk       onez_seq: sequencing, 1.5-bit correction
```

## Results

The extracted columns are from the CI run of c44db9e (`CI=true HOME= bash .ci/run` on a clean
clone), in which `onez_mdac`, `onez_isrc` and `onez_zcd` are simulated as Magic's extraction with
their fingers joined, and `onez_cmp`, `onez_tgen` and the kit gates as schematics. The schematic
column is from earlier runs, named beside each figure, with estimated wire loads; runs before
c45fe61 used the earlier stage bench (A alone, read at h1 + 49 ns) and the trim law 50 + 5.33 uA a
code. The CI run of 139769f, with only the MDAC and the current source drawn, is given in the last
column.

| Figure | Limit | Extracted tt | Extracted ss_cold | Extracted ff_hot | Schematic tt / ss_cold / ff_hot (run) | 139769f tt / ss_cold / ff_hot |
|---|---|---|---|---|---|---|
| `convert.inl_lsb` (convert, convert_typical) | at most 3 LSB | 0.87 | 2.0 | 1.67 | 2.27 (bb962d3) / 3.4 (9019e3c) / 1.2 (ef72462) | 0.93 / 8.0 / 0.93 |
| `convert.end_error_lsb` (project row convert_ends) | at most 12 LSB | 2 | 8 | 3 | 1 (bb962d3) / 3 / 1 | 1 / 9 / 6 |
| `stage.transfer_ns` (settle, worse of A and B) | at most 20 ns | 13.02 | 19.71 | 8.15 | 11.76 (c45fe61) / 16.9 / 7.6 (e6f3a75) | 10.59 / 15.41 / 7.04 |
| `stage.offset_mv` (offset, worse of A and B) | within +-2 mV | -0.35 | -1.47 | -0.42 | 0.40 (c45fe61) / 0.92 / 0.37 (e6f3a75) | 0.29 / -0.88 / -1.29 |
| `stage.offset_untrimmed_mv` (printed, code 8 at 0.5 V) | | 5.49 | 14.53 | -8.15 | 4.83 (c45fe61) / 13.27 / -6.84 (e6f3a75) | -1.66 / 5.72 / -14.32 |
| `stage.residue_error_mv` (residue, worse of A and B) | at most 1 mV | 0.45 | 1.52 (missed) | 1.14 (missed) | 0.33 (c45fe61) / 0.92 / 0.84 (e6f3a75) | 0.50 / 1.59 / 0.61 |
| `stage.history_mv` (project row history) | at most 0.25 mV | 0.10 | 0.49 (missed) | 0.03 | 0.63 (c45fe61, B released in the early h9) | 0.16 / 1.18 / 0.03 |
| `stage.trim_code` (project row trim_range) | 3 to 12 | 6 | 3 | 11 | 6 (c45fe61) / 2 / 12 (e6f3a75) | 9 / 5 / 15 |
| `mdac_ratio.ratio_error_pct` (project row mdac_ratio) | within +-0.1% | -0.0087 | -0.0087 | -0.0088 | 0.0001 / 0.00002 / 0.0000 (c45fe61) | -0.0087 / -0.0087 / -0.0088 |
| `timing.sync_after_sample_ns` (project row sync_after_sample) | at least 1 ns | 2.79 | 4.48 | 1.78 | (the timing generator is not drawn) | 2.80 / 4.49 / 1.79 |
| `zcd_loop.phase_margin_deg` (stability) | at least 45 degrees | 57.96 | 61.86 | 59.75 | (the inverter comes from the schematic) | 58.0 / 61.9 / 59.8 |
| `offset_mc.offset_mv`, sigma of 20 samples (offset_sigma) | at most 2 mV | 2.58 (missed) | | | 2.52 (f212405) | 2.66 |
| `offset_mc.offset_b_mv`, sigma of 20 samples (project row offset_b_sigma) | at most 2 mV | 3.13 (missed) | | | 2.71 (f212405) | 2.47 |
| `offset_mc.offset_diff_mv`, sigma of 20 samples (printed) | | 2.27 | | | 1.91 (f212405) | 2.26 |
| `power.power_uw` (power) | at most 480 uW | 468 | | | 425 (e6f3a75) | 448 |
| `noise.input_noise_uv` (stretch, an estimate from `.noise`) | 150 uV | 312 | 230 | 506 | 332 / 245 / 541 (139769f), all missed | |

The model's rows come from `signoff sim signoff/onez.toml model` and `agreement` at 803c312 and
8f4ad09, whose parameters were taken from the drawn cells extracted, as in CI:

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `model.sndr_db` (sndr; stretch row sndr_stretch at 56 dB) | at least 50 dB | 52.20 | 54.41 | 48.34 (missed) |
| `model.trim_code` (printed, the model's own) | | 6 | 3 | 11 |
| `agreement.residue_difference_mv` (model_agreement) | at most 0.5 mV | 0.69 (missed) | | |

The long records of the model (`make records`, parameters of the same model bench runs) gave DNL
0.19 / 0.20 / 0.22 LSB and INL 0.19 / 0.97 / 0.30 LSB from a 262144-code sine histogram with no
missing code, and 52.25 / 54.43 / 48.38 dB from a 65536-code tone, at tt / ss_cold / ff_hot, each in
about 3.6 CPU minutes. The datasheet is `doc/datasheet.rst`, with the INL and spectrum plots
(`doc/onez_inl.png`, `doc/onez_spectrum.png`) that `scripts/plots.py` drew from the CI run of
ca32502 and a transfer waveform (`doc/onez_transfer.png`) from the wave bench of
`datasheet/trim.toml` at 6eaaa1a, and `doc/trim_codes.rst` holds the trim codes from `scripts/trim_codes.py` at ca32502 (6 / 3 / 11, 11.4 CPU minutes).
The datasheet's power by block is from the power bench at tt at 55af17a, extracted core: current
sources 263.5 uW, detector 127.6 uW, timing generator 31.6 uW, MDAC switches 13.9 uW, logic 13.1 uW,
bias pin 12.0 uW, comparators 4.2 uW and decoders 2.0 uW, 467.8 uW in all. Its drawn-core picture is
`doc/onez_cells.png` (Layout, below).

The SNDR is noise-bound: each residue carries 0.69 / 0.51 / 1.12 mV rms at the output, nearly all of
it the detector's noise over the summing node's share of C2, so ff_hot misses. The agreement misses
at the top of the output range, where the transistors' ramp slows and the model's dc current does
not (see the residue rows above).

Between the two CI runs the detector was drawn, the trim law became 33.3 + 8 uA a code, the core's
transients moved from gear to trapezoidal integration, and the timing generator gained the longer
tracking of `vin` after the early h9, the short h9 preset and the guard on B's window (see Timing).
The convert row is now met at every corner. The residue misses at ss_cold and ff_hot: above the PMOS
threshold the current source's steering switch is in triode and its source follows the output, which
slows the ramp at the top of the range at ss_cold and adds turn-off charge there at ff_hot
(doc/failures.rst). A current source whose steering switches are its cascodes
(`spice/onez_isrc_cascode_switch.sp`, not included by the core) flattened both ends on its
schematic, but lengthened the ss_cold transfer past the settle row, so it is not taken. The history
row misses at ss_cold, where the lower current of trim code 3 makes the h9 transfer longer and
leaves A less time to track `vin`. The settle row holds at ss_cold with 0.3 ns to spare.

The cells' own rows, on their extracted netlists, are under Layout, the logic's bench and reset test
under Benches, and its routing and slack rows under Logic flow. The crossings run outside CI is described under Block
benches and crossings.

## Use

`signoff` is a tool that this project needs: it judges every row of the specification. Only a last
line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the logic views, then converts the 16 levels at tt and prints the codes and the INL |
| `make logic` | compiles the logic bench and the reset test into `build/` (also part of `make build`) |
| `make layout` | draws `onez_isrc`, `onez_mdac` and `onez_zcd` into `build/gds/` |
| `make test` | what CI runs: the unit tests of the measurement code, the layout, `signoff run signoff/onez.toml`, then the configurations of the drawn cells |
| `make extracted` | extracts the drawn cells and joins their parallel fingers into `build/merged/`, the netlists that `signoff/onez.toml` simulates |
| `make crossings` | the crossing corners outside CI, on `crossings/crossings.toml` (see below) |
| `make flow` | runs `onez_seq` through the OpenROAD flow into `build/flow/` and prints its routing violations and slacks |
| `make model` | compiles the model's tone and residue testbenches into `build/` (also part of `make build`) |
| `make records PARAMS=FILE` | the model's long records with the parameters of one model bench run (default: the tt run of the last `make signoff`): DNL and INL from a 262144-code sine histogram, and the SNDR of a 65536-code tone |
| `python3 scripts/trim_codes.py` | the trim search at tt, ss_cold and ff_hot on `datasheet/trim.toml`, written into `doc/trim_codes.rst` for the datasheet |
| `python3 scripts/plots.py RUN --name NAME [--wave FILE]` | the datasheet's INL and spectrum plots from a signoff output folder such as `build/signoff/onez`, and the transfer plot from the `wave.txt` of `signoff sim datasheet/trim.toml wave --corner tt` |

The machine must have ngspice 45 with `d_cosim` for Icarus, Icarus Verilog, Yosys, `signoff`, the
IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD, KLayout and the OpenROAD flow scripts (ORFS) with the
`ihp-sg13g2` platform under `$FLOW_HOME`. `.ci/run` checks them and stops with a message naming what
is missing.

## Design

| Cell | Copies | File | Function |
|---|---|---|---|
| `onez_mdac` | 2 | `spice/onez_mdac.sp` | C1 and C2 with bootstrapped sampling, ext, reset and reference switches, NMOS preset switches |
| `onez_isrc` | 2 | `spice/onez_isrc.sp` | cascoded PMOS current source, four binary trim legs, steered between the output and a dump |
| `onez_zcd` | 1 | `spice/onez_zcd.sp` | two input pairs with steered drains, gain stages, inverter threshold stage, trip latch and steering enables, bias distribution |
| `onez_cmp` | 4 | `spice/onez_cmp.sp` | PMOS-input StrongARM comparator with SR latch |
| `onez_tgen` | 1 | `spice/onez_tgen.sp` | phases, strobes, preset and transfer windows from kit cells and RC delay elements, the early end of h9, and `sync` |
| `onez_sadc` | 2 | `spice/onez_sadc.sp` | two comparators and the decoder (level above the leaves) |
| `onez_stage` | 2 | `spice/onez_stage.sp` | MDAC, current source and sub-ADC (level above the leaves) |
| `onez_core` | 1 | `spice/onez_core.sp` | the analog core with reference wires and inter-block wire loads |
| `onez_adc` | 1 | `spice/onez_adc.sp` | the core and the logic, with the ports below |
| `onez_seq` | 1 | `rtl/onez_seq.sv` | conversion sequencing (`p0`, `p9`) and 1.5-bit redundancy correction |

The sizes come from the device tables in `design/tables/`, which `design/gmid.py` generates with
ngspice (`make tables`), through the sizing scripts `design/size_*.py`. Block benches are in
`benches/blocks/`; the sign-off benches are `benches/*.sp` and `benches/*.py`.

### Ports of onez_adc

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V for the analog blocks and the logic |
| `clk` | input | 10 MHz clock, 50% duty |
| `rst_n` | input | reset, active low |
| `vin` | input | 0.25 to 0.75 V, from a 5 kohm source |
| `vrefp`, `vcm`, `vrefn` | input | references, 0.75, 0.50 and 0.25 V, each at most 50 ohm of source impedance |
| `vcmx` | input | summing-node reset reference, 0.50 V, on its own wire, at most 50 ohm |
| `vthp`, `vthn` | input | sub-ADC thresholds, 0.5625 and 0.4375 V |
| `vzc` | input | detector threshold, 0.475 V |
| `vpre_hi`, `vpre_lo` | input | preset voltages, 0.185 and 0.12 V |
| `ibias` | input | 10 uA pushed into the pin by the chip's bias generator |
| `trim3` to `trim0` | input | charging-current trim code, 8 before trim, chosen at the supply and temperature of use (datasheet, Trim) |
| `dout9` to `dout0` | output | conversion result |
| `valid` | output | high for one clock period when `dout` is new |
| `sync` | output | high while MDAC A samples `vin`; the channel multiplexer switches on its fall |

### Timing

A conversion takes ten half-periods (h0 to h9). MDAC A works while `clk` is low and B while it is
high. Within each half-period the summing-node switch of the working MDAC opens first, which fixes
the sample, its sub-ADC strobes next, and its sampling switches open only after the decision, because
their turn-off kicks the node that the comparators read. The preset window, the detector re-arm and
the transfer window follow.

h9 ends early. The logic raises `p9` from the falling edge that starts h9 to the one that starts h1.
Once A's h9 transfer has tripped the detector (or after a time-out of 17 / 30 / 44 ns at ff_hot / tt
/ ss_cold, for a residue that never trips), B strobes the tenth decision on A's output, B's sampling
switches open, and A starts to track `vin` through B's ext switch. B's summing node stays held until
h0, so that its plates do not follow the step of `outb` from A's residue to `vin`. B's latch holds
the tenth decision through h0, where B neither tracks nor strobes.

Three more steps lengthen A's tracking of `vin`. The h9 residue only feeds the tenth decision, so
while `p9` is high the preset is short and the h9 transfer window opens at 5.3 / 7.7 / 11.8 ns
(ff_hot / tt / ss_cold) in place of 7.3 / 11.1 / 16.9 ns. B gets 1.1 / 1.8 / 2.9 ns to take the tenth
decision, as much as the comparators get elsewhere. A flip-flop takes `p9` at the rising edge that
starts h0, and the h1 that follows then starts late, so A's summing-node switch opens 3.0 / 4.8 /
7.5 ns after the falling edge in place of 0.5 / 0.6 / 0.9 ns. The stage bench reads A's sample within
10 ns of the edge, which bounds that delay. In the stage bench only the history samples follow a
stand-in h9 and start late; its input grid follows a plain h0.

B's transfer window also closes once the clock has been high for longer than a half-period (a timer
of about 70 ns at ff_hot, whose node reaches 79% of half the supply by the end of a 50 ns high half
at ff_hot and 37% at ss_cold). A bench holds the clock high at the operating point, where the logic
of the convert bench has not yet reset and `p0` is low, so B's window was open there, and with the
detector's latch untripped B's current source held `outb` at vdd.

`sync` comes from the timing generator. It is high while A tracks `vin` and falls with A's sampling
switches, 1.8 / 2.8 / 4.5 ns after A's summing-node switch has opened (ff_hot / tt / ss_cold), so a
multiplexer that switches on its fall cannot reach A's sample. The times at each corner are printed
by `benches/blocks/tgen_timing.sp`, which CI runs as the `timing` bench.

### Behavioural model

`model/` holds a real-number model of the ADC in SystemVerilog for Icarus (`-g2012`). Its top,
`onez_adc_model`, instantiates `rtl/onez_seq.sv` unchanged.

| Port | Direction | Description |
|---|---|---|
| `clk` | input | 10 MHz clock |
| `rst_n` | input | reset, active low |
| `vin` | input, `real` | input voltage |
| `dout[9:0]` | output | conversion result, from `onez_seq` |
| `valid` | output | from `onez_seq` |
| `sync` | output | high while MDAC A tracks `vin` |

| Module | Function |
|---|---|
| `onez_timing_model` | the events of `onez_tgen` from `clk`, `p0` and `p9`, with its delays at tt |
| `onez_mdac_model` | one MDAC, A or B by its `NAME` parameter |
| `onez_sadc_model` | one 1.5-bit sub-ADC |
| `onez_model_params` | package that reads the parameter file and draws the noise |

Each MDAC fixes its sample when its summing-node switch opens, where `vprev` is the residue that the
MDAC formed last:

    vin_s = vin + memory * (vprev - vin)

Its sub-ADC decides on `vin_s` at the strobe, each comparator with its own offset:

    hi = vin_s > vthp + hi_offset
    lo = vin_s > vthn + lo_offset

B takes the tenth decision on `outa` itself, because B does not sample in the early h9. At the end
of the transfer the MDAC forms its residue, with `vr` = `vrefp`, `vcm` or `vrefn` for a decision of
+1, 0 or -1:

    vout = vin_s * (1 + ratio) - vr * ratio + overshoot(vout) + offset + noise * N(0,1)

`overshoot` is linear interpolation in the MDAC's table and holds its end values beyond the table.
Because it depends on `vout`, the equation is solved by three fixed-point steps. For a table that
rises from 1 to 3 mV over 0.25 to 0.75 V, they came within 0.2 nV of the solution. N(0,1) is
`$dist_normal(seed, 0, 1000000)` scaled by 1e-6, one stream for both MDACs in the order of their
transfers.

| Event | MDAC A | MDAC B |
|---|---|---|
| sample fixed | 0.6 ns after the falling edge (4.8 ns in h1 after an early h9) | 0.6 ns after the rising edge |
| strobe | 1.1 ns after the falling edge (5.3 ns in h1 after an early h9) | 1.1 ns after the rising edge, except in h0 after an early h9; the tenth decision 0.3 ns after the end of A's h9 transfer |
| end of transfer | 24 ns after the falling edge (20.7 ns in h9, 28.2 ns in h1 after an early h9) | 24 ns after the rising edge, none in h0 |

A tracks `vin` from 2.3 ns after B's tenth decision until its sampling switches open in h1, and
`sync` falls with them, 2.8 ns after A's sample is fixed. In reset `p0` is high, so B never transfers and A
samples `vin` in every low half.

The parameters are read at time 0 from the file named by `+params=FILE`, one name and its value a
line. A's names begin with `a.` and B's with `b.`. Blank lines and lines that begin with `#` are
skipped. A missing or unknown name, a scalar given twice, a value that is not one finite number, a
table whose levels do not rise, or a seed that is not a whole number stops the simulation with
`$fatal`. `tests/cases/onez_ideal.params` holds the ideal values below.

| Name | Unit | Meaning | Ideal |
|---|---|---|---|
| `a.ratio`, `b.ratio` | | C1/C2 | 1 |
| `a.offset`, `b.offset` | V | offset of the residue | 0 |
| `a.memory`, `b.memory` | | fraction of `vprev - vin` left in the sample | 0 |
| `a.noise`, `b.noise` | V rms | noise of the residue | 0 |
| `a.overshoot`, `b.overshoot` | V, V | one table point a line: output level and overshoot, levels rising, at least one point | 0 at 0.25 and 0.75 V |
| `a.hi_offset`, `b.hi_offset` | V | offset of the comparator at `vthp` | 0 |
| `a.lo_offset`, `b.lo_offset` | V | offset of the comparator at `vthn` | 0 |
| `vthp`, `vthn` | V | sub-ADC thresholds | 0.5625, 0.4375 |
| `vrefp`, `vcm`, `vrefn` | V | references | 0.75, 0.50, 0.25 |
| `seed` | | seed of the noise draws, a whole number | 1 |

The `model` and `agreement` benches give the model its parameters at their own corner, from
simulations of the cells as the main configuration has them (`onez/modelblocks.py`):

| Parameter | Taken from |
|---|---|
| `ratio` | C1 and C2 over the whole summing-node capacitance, from the deck of the mdac_ratio row run again |
| `offset`, `overshoot` | the output errors of B after A and A after B at 0.5 V in closed-loop runs of the core at codes 0, 8 and 15, fitted as a parabola in the current at each sample's output level, whose constant term is the offset; the overshoot table is the rest of that parabola at the model's code, over the current at 0.2 to 0.8 V |
| current against level and code | a dc sweep of `onez_isrc` from 0.2 to 0.8 V at all 16 codes, enables on and 10 uA of reference |
| trim code | the code whose mean error of A and B at 0.5 V lies nearest zero (the agreement bench takes code 8) |
| `memory` (A) | A's error at 0.74 V after a stand-in h9 at 0.26 V against one at 0.74 V, code 8; B's is 0, not measured |
| `noise` | the detector's input noise from the deck of the noise row, over the summing node's share of C2, and the kT/C of 1 pF of sampling capacitance times (1 + `ratio`), added in power; an estimate |
| `hi_offset`, `lo_offset` | 0, not measured |

The `model` bench then converts a tone of 0.245 V amplitude around 0.5 V (-0.18 dBFS), 41 cycles in
16384 conversions at 2 MS/s (5.005 kHz), in `build/onez_model_tone.vvp`, drops the two codes after
reset, and takes the SNDR from the tone's bin against every other bin but dc, with no window. The
`agreement` bench runs the core at code 8 for nine levels from 0.26 to 0.74 V as three runs of three
full units, feeds each transfer's sampled input and decision to the two MDAC models
(`build/onez_model_residue.vvp`, no noise), and reports the largest difference between the model's
and the transistors' residues. A's samples of `vin` take the input that the transistors sampled,
because in these units A tracks `vin` in h0 alone and the input is still settling there.

## Layout

`layout/onez_layout.py` draws `onez_isrc`, `onez_mdac` and `onez_zcd` from the kit's PCells,
which it makes one at a time through the `klayout` module of `$PYTHON_EXE` and places with gdstk
1.0.3 (`.ci/run` installs it). Each cell has its devices in rows beside stacks of Metal2 lanes, one
lane for each net, and every device terminal reaches its lane on its own Metal3 riser.
`layout/snapshot.py` makes the pictures below from the GDS (several GDS files give one picture of
the cells stacked).

The current source has its 245 mirror fingers (3 um by 3 um) in five equal rows of 49. The middle
row is a palindrome around one reference finger, and the fourth and fifth rows repeat the second and
first turned end for end, so every leg (`xmr`, `xm40`, `xmt0` to `xmt3`) has its centroid at the
centre of the array. A dummy finger closes each row end. The output cascode
and the cascode of the reference branch each sit in an n-well tied to their own source.

![onez_isrc](doc/onez_isrc.png)

In the MDAC, C1 and C2 are four 9.1 um units each, placed ABBA over BAAB inside a ring of 16
dummy units whose plates are tied to `vss`. The bottom plates leave on Metal3 bars in the gaps
above and below the active rows, and `vx` leaves on TopMetal1 between two bottom dummies. Each
bootstrap driver is placed beside the switches that it drives, under its own boost capacitor, and
the lanes of `vx`, `n1` and `out` lie between supply and reference lanes.

![onez_mdac](doc/onez_mdac.png)

The detector has two rows of devices. The upper row, below the long lanes, holds the bias mirror
with its cascodes, the PMOS bias and tails, pair A, the drain steering and pair B. The steering lies
between the pairs, so that the drains of both pairs carry about the same wiring (15 to 17 fF) and
one trim code can serve both MDACs. Each input pair sits in an n-well tied to its own tail, so the
two pairs cannot share an array. Each pair is drawn as four two-finger units (8 um fingers sharing
their drain) in the order ABBA between two dummy fingers. The mirror and its cascodes are split into
two 4 um fingers each, placed 0123 3210 between dummies. `xrb`, `xrppa` and `xrppb` lie above the
long lanes, and every end reaches its lane in a gap between two device groups, so no riser splits a
matched group.

The signal path is the lower row, placed under the steering in the order of the path: the second
stage (`xm3`, `xm4`), the NMOS mirror with the NMOS side of both inverters, their PMOS side, and the
kit gates (`sg13g2_inv_1`, `inv_2`, `nand2_1`, `nor2_2`, `nand3_1`). The gates are read from the
kit's standard-cell GDS without their pin texts, and their rails are joined across the gaps that
carry the pin risers. Between the two rows, a stack of short lanes carries the preamplifier outputs,
the second stage and the inverter nodes. Its `vdd`, `vss`, `sel` and `selb` lanes join the long
lanes past the right end of the upper row. The latch nodes (`t`, `n2`) and the inputs and outputs of
the gates have their own lanes below the gates. Lanes and risers are 0.2 um wide. The preamp
loads `xra` and `xrb1` (side by side) and `xrc` lie under pair A between the upper row and the short
lanes, with their `o1a` and `o1b` ends beside the steering. The feedback resistor `xrf` lies under the
inverters. The fast nets have one or two empty lanes beside them, because their coupling to the
next stage is multiplied by its gain.

![onez_zcd](doc/onez_zcd.png)

The three cells on one scale:

![drawn cells](doc/onez_cells.png)

| Cell | Configuration | Area | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| `onez_isrc` | `signoff/onez_isrc.toml` | 21965 um2 | droop at code 15, 0.25 to 0.76 V, at most 0.5% | 0.109 | 0.262 | 0.139 |
| `onez_mdac` | `signoff/onez_mdac.toml` | 41586 um2 | sampling on-resistance, worst of 0.25, 0.5 and 0.75 V, at most 100 ohm | 58.6 | 88.1 | 50.0 |
| `onez_zcd` | `signoff/onez_zcd.toml` | 20665 um2 | delay from `vxa` crossing `vzc` to the fall of `ena` (ns), 20 V/us ramp, at most 2.3 ns | 1.62 | 2.28 | 0.92 |

The figures are from `signoff run` of each configuration in the CI run of c44db9e, on the extracted
netlists, where DRC and LVS pass. The schematics have lost their estimated wire loads. The schematic alone gives 68.6 ohm
at ss_cold for the MDAC row. The difference comes from the wiring on the boosted gate `gtrk` and on
the two plates of its boost capacitor (34, 32 and 44 fF), which lowers the boost. The extracted
wiring capacitance of the nodes that the schematic used to estimate is:

| Node | Estimate (fF) | Extracted (fF) | Largest parts (fF) |
|---|---|---|---|
| MDAC `out` | 40 | 73 | vss 26, n1 10, in 7, vx 5 |
| MDAC `n1` | 30 | 128 | vss 83, out 10, in 8, vx 5 |
| MDAC `vx` | 10 | 79 | vss 39, vdd 23, out 5, n1 5 |
| current source `out` | | 3.5 | s 2.3, enb 0.7 |

The detector's schematic gives 1.37, 1.93 and 0.72 ns for its row, and the extracted cell 1.62,
2.28 and 0.92 ns. With every capacitor deleted from the extracted netlist, the delay deck gives
1.12 ns at tt and 1.61 ns at ss_cold, so the wiring costs 0.5 ns at tt and 0.67 ns at ss_cold.
Deleting one node's capacitors at a time and rerunning the deck at ss_cold shows where it goes. The
inverter nodes `x2`, `o3` and `o4`, which are driven by 0.5 um to 2 um devices, take 0.14, 0.18 and
0.19 ns, the preamplifier outputs 0.07 and 0.09 ns, and `t` 0.08 ns. The coupling between `o3` and
`o4` (0.7 fF) alone takes 63 ps. The single row that this layout replaced gave 2.17, 2.99 and
1.39 ns in 23220 um2. The extracted wiring capacitance of the detector's signal nodes is:

| Node | Extracted (fF) | Largest parts (fF) |
|---|---|---|
| `vxa` | 6.8 | ta 2.9, vss 1.6, pa1 1.2, vzc 0.9 |
| `vxb` | 6.9 | tb 3.3, vss 1.3, pb1 1.1, vzc 1.0 |
| `pa1`, `pa2` | 15.0, 15.6 | vss 4.2, ta 4.0, tb 1.5 (pa1) |
| `pb1`, `pb2` | 16.7, 14.8 | vss 4.7, tb 3.9, vdd 1.9 (pb1) |
| `o1a` | 7.2 | vss 2.4, s2 1.5, o1b 0.8, vdd 0.7 |
| `o1b` | 7.6 | vss 3.4, s2 1.0, o1a 0.8, vdd 0.6 |
| `d3` | 5.6 | vss 3.5, s2 1.4, o1a 0.4, x2 0.4 |
| `x2` | 5.4 | vss 3.1, s2 0.9, o3 0.5, d3 0.4 |
| `o3` | 5.0 | vss 2.6, vdd 1.1, o4 0.7, x2 0.5 |
| `o4` | 7.2 | vss 3.6, vdd 1.3, o3 0.7, n2 0.5 |
| `t` | 7.0 | vss 1.8, n2 1.8, vdd 0.9, ena 0.7 |
| `n2` | 9.1 | vss 2.9, t 1.8, vdd 1.2, xfa 1.1 |
| `trip` | 1.9 | vss 0.7, xfa 0.5, vdd 0.3, n2 0.2 |

The stage bench at tt (`ONEZ_PROCESSES=2 signoff sim signoff/onez.toml stage --corner tt`) was run
with the detector extracted in its present two-row layout, in the single-row layout that it
replaced, and on its schematic, `onez_mdac` and `onez_isrc` extracted in all three. These runs used
the timing generator of that time; the two-row run had trapezoidal integration and the trim law
40 + 9.33 uA a code, the other two gear integration and 40 + 6.67 uA a code. The detector's
added delay shows as overshoot at code 8, and the trim search takes it back by lowering the charging
current. With the single row, this took code 3, the lowest code that `trim_range` allows, and the
transfer 17.6 ns. With two rows, the search settles at code 4 and the transfer takes 13.6 ns. The
history row is missed in both.

| Figure | Two rows | Single row | Detector schematic |
|---|---|---|---|
| trim code | 4 | 3 | 9 |
| offset at code 8 (mV) | 11.2 | 16.6 | -1.67 |
| offset, A and B (mV) | -1.81, -0.94 | -0.27, 1.66 | 0.09, 0.28 |
| residue error, A and B (mV) | 0.42, 0.43 | 0.33, 0.32 | 0.37, 0.44 |
| transfer, A and B (ns) | 13.6, 12.6 | 17.6, 16.5 | 10.6, 9.9 |
| history (mV) | 0.348 | 0.365 | 0.191 |
| CPU | not measured | 27.5 min | 26.1 min |

The configurations of the current source and the MDAC each plant one layout fault, and the
detector's plants none. `tests/cases/layout_cascode_bar.patch` cuts the bar that joins the even
columns of every multi-finger transistor at the middle column, which leaves half of the output
cascode and of each steering switch open, and the droop row fails at every corner.
`tests/cases/layout_gate_lane.patch` runs the `gtrk` lane to the right edge of the MDAC, which
passes DRC and LVS and fails the on-resistance row at ss_cold (114 ohm).

## Benches

| Bench | Kind | Rows | What it does | CPU (at tt unless named) |
|---|---|---|---|---|
| `stage` | command (`benches/stage.py`) | settle, offset, offset_untrimmed, residue, history | the whole analog core with no logic. Each level is sampled by A in h0 and then formed by A in h1, B in h2 and A in h3. Trim search: codes 0, 8 and 15 at 0.5 V side by side, offset of B after A and A after B, and the code nearest the crossing of the line through the two codes that bracket zero; code 8 there gives the offset before trim. Then 9 levels from 0.26 to 0.74 V at the found code, 0.1 mV either side of each threshold, the input history cases, and `vthp` and `vthn` moved by 30 mV, in five runs | 23.1 min (trapezoidal, cbd918d; see below) |
| `offset_mc` | deck | offset_sigma, offset_b_sigma, offset_difference_sigma (printed) | at 0.5 V and code 8, B's residue after A and A's after B, 20 fixed-seed mismatch samples | 21.4 min (before the change to 166 ns a sample) |
| `mdac_ratio` | deck | mdac_ratio | C1/C2 of `onez_mdac` through its own switches: with `vx` floating, C1's bottom plate steps from vcm to vrefp and back, then the output steps by 0.25 V from a source, and the two `vx` steps give the ratio | 2 s |
| `noise` | deck | noise (stretch) | `.noise` of the detector at its trip point, referred to its input | 3 s |
| `convert` | command (`benches/convert.py`) | convert, convert_typical, convert_ends | trim from the stage offsets at codes 0 and 15, interpolated, then 16 levels from 0.26 to 0.74 V as four processes of four back-to-back conversions, each level after one whose ideal h9 state lies far from it (printed), with `onez_seq` in Icarus through `d_cosim` (the compiled logic copied into each run folder under a lower-case name, because ngspice lowercases `sim_args`; a run stops at once if the co-simulator does not load); a register clocked by the fall of `sync` moves `vin` to the next level through the 5 kohm source with a 2 ns edge | 91 min at ss_cold (all three cells extracted, c44db9e) |
| `timing` | deck (`benches/blocks/tgen_timing.sp`) | sync_after_sample | the timing generator alone, with one early h9 that trips and one that times out | 85 s |
| `zcd_loop` | deck | stability | loop gain of the detector's threshold inverter around its feedback resistor (voltage and current injection) | 2 s |
| `logic` | command (`benches/logic/onez_logic_tb.sv`, no corners) | logic_bench | `onez_adc_model` with the ideal parameter file, every code against a reference conversion, and the timing of `valid` and `sync` (see below) | 0.09 s |
| `reset` | command (`benches/logic/onez_reset_tb.sv`, no corners) | logic_reset | `onez_seq` alone, reset with unknown inputs, then three conversions | below 0.01 s |
| `power` | deck | power | the first conversion after reset, with `onez_seq` synthesized by Yosys onto kit cells (`build/onez_seq_syn.sp`), and its split by block: each block takes its supply through an ammeter of its own, on the hierarchy that `scripts/split_supplies.py` writes to `build/power/` (datasheet, Power by block) | 13.9 min |
| `model` | command (`benches/model.py`) | sndr, sndr_stretch | block simulations for the model's parameters (see Behavioural model), then a 5.005 kHz tone of 16384 conversions through the model in Icarus | 7.1 min (380 s at ss_cold, 377 s at ff_hot; 803c312, /usr/bin/time) |
| `agreement` | command (`benches/agreement.py`) | model_agreement | the model's parameters at code 8 without noise, then the residues of A and B at nine levels against the core's | 23.1 min (8f4ad09, /usr/bin/time) |
| `flow` | command (`flow/flow.py`), no corners | logic_routed, logic_slack_slow, logic_slack_fast | `onez_seq` from RTL to GDS in the OpenROAD flow, KLayout DRC and OpenSTA at the slow and fast Liberty corners (see Logic flow) | 111 s |

CPU times are whole-process figures of `signoff sim BENCH --corner tt` (offset_mc with
`--samples 20`), one `farm-bench` run each at e6f3a75: stage 13.8 min (with one other ngspice
process on the 8 cores), offset_mc 21.4 min (beside the convert bench), convert 66.9 min (beside the
power bench; 62.8 min in an earlier run at the same commit beside offset_mc and stage) and power
13.9 min. The convert bench is over its budget of 60 CPU minutes a corner and stands in
`signoff/pending`; `perf` on one of its processes put 80% of the time in the PSP model's evaluation.
The stage and convert benches spread their work over four ngspice processes. Every reference
reaches the core through 50 ohm and a shared 5 ohm wire, `vin` through 5 kohm, the clock and trim
pins through kit buffers, and `ibias` as a 10 uA source. The core's transients (stage, convert,
offset_mc, power) use trapezoidal integration with reltol 1e-4 and a maximum step of 100 ps. One trim
run of the stage bench (code 8, 0.5 V, ff_hot, 580900f, three residues) was repeated with each
setting, three or four at a time at a machine load near 10 (`/usr/bin/time`), against a 10 ps
reference, where gear and trapezoidal agreed within 0.04 mV:

| Method, reltol, maximum step | Residue error against 10 ps (mV) | CPU (s) |
|---|---|---|
| gear, 1e-4, 100 ps (before) | -0.44 / -0.26 / -0.25 | 87 |
| gear, 1e-4, 50 ps | -0.32 / -0.20 / -0.19 | 101 |
| gear, 1e-4, 25 ps | -0.21 / -0.06 / -0.05 | 135 |
| gear, 3e-4, 100 ps | -0.86 / -0.59 / -0.57 | 68 |
| gear, 1e-3, 100 ps | -1.45 / -0.97 / -1.33 | 56 |
| trapezoidal, 1e-4, 100 ps (now) | -0.22 / -0.16 / -0.10 | 70 |
| trapezoidal, 1e-4, no maximum step | -0.22 / -0.16 / -0.10 | 71 |
| trapezoidal, 3e-4, 100 ps | -0.40 / -0.09 / -0.37 | 56 |
| trapezoidal, 1e-4, 200 ps | -0.33 / -0.22 / -0.12 | 59 |

The trapezoidal setting halves the error of the former gear setting for 20% less CPU. Its step is
set by the truncation error, not by the 100 ps bound. The error is common to every residue within
about 0.1 mV, so most of it is an offset that the trim search sees too.
`benches/blocks/junction_op.sp` shows that the
kit computes junction areas when none are given (0.41 fF of source junction on a 1 um device).

In the stage bench every residue is judged against `2*vin - vr` with its own sampled input and the
decision of its own sub-ADC (`hia`/`loa` for A, `hib`/`lob` for B). An output is read when the next
MDAC's summing-node switch opens and fixes its sample (A's at the fall of `rstb`, B's at the fall of
`rsta`), and an input at its own MDAC's. The offset of each MDAC comes from the residues that follow a
transfer of the other. A's first residue after h0 is judged about its own mean, because a fixed
offset there shifts every code alike (`offset_first_mv` prints it). Every run begins with a transfer
of A from the operating point, whose residue is not judged: it read 8 mV low at tt. The history cases
hold `p9` high over the h1 before the sampling h0, so that h1 acts as h9, and compare A's sample of
0.26 V after 0.74 V (A's residue 0.73 V, C1 at vrefp) with that after 0.26 V, and of 0.74 V after
0.26 V with that after 0.74 V. `vin` moves 10 ns after the falling edge that starts h1.

The stage bench at tt took 1600 CPU s (`/usr/bin/time`, one run at c45fe61, schematic, machine
load 6 to 9) for 4.3 us of simulated time, over the 13.8 min of its earlier form (4.0 us). Run side by
side at the same load, one trim run of the core before the timing generator gained `p9` (265 ns) took
103 CPU s and one of the present core (165 ns) 89 s, so the present core costs about 40% more a
nanosecond. With `onez_isrc` and `onez_mdac` extracted and their fingers joined, the earlier form of
the stage bench took 1206 CPU s at tt (`/usr/bin/time`, 389fc0a, load about 8), and the convert bench
on the schematic 6058 CPU s (`/usr/bin/time`, bb962d3, load about 8). No `farm-bench` run was made
of the present benches. With trapezoidal integration, the stage bench took 1385 CPU s at tt
(`/usr/bin/time`, cbd918d, detector on schematic, load about 10), and the convert bench with all
three cells extracted 5454 CPU s at ss_cold (c44db9e, load about 10), of which one of its four
processes took about 12 minutes longer than the others. Each command bench's `minutes` allows for a
CI run in which every bench shares the cores. The whole CI run of c44db9e on a clean clone took 63
minutes on 8 cores and 421 CPU minutes (`/usr/bin/time`; 476 at 139769f), and that of ca32502, with
the model, agreement and flow benches and the model's fault, 82 minutes and 515 CPU minutes (with
about 26 CPU minutes of other simulations beside it), over the aim of 200 CPU minutes, which
`signoff/pending` lists. That of 75a40c5, with the power split by block, took 93 minutes and 507 CPU
minutes, with other simulations of about eight cores' load beside it for most of the run. That of
951dcf0 took 72 minutes and 467 CPU minutes with nothing else running. Both ended SIGNOFF OPEN for
onez with every failure on the pending list, and SIGNOFF PASS for the three cell configurations.

The planted fault `tests/cases/c2_size.patch` leaves one of the four C2 units out of the
common-centroid plan, in the layout script and the schematic alike, so that LVS still matches and C2
is 0.375 pF. It is built with `make extracted` and aimed at the `mdac_ratio` row, which read 33.2% with
it at tt on a patched copy against -0.009% without it (extracted MDAC).

The planted fault `tests/cases/c1_unit_on_output.patch` wires one C1 unit of the same plan to the
output plate, again in the layout script and the schematic alike, so that C1 is three units and C2
five and each stage has a gain of 1.6. The model takes that ratio from the extracted MDAC, and the
fault is aimed at the sndr row: on a patched copy built with `make extracted model`, the model bench
gave 21.9 dB at tt against 52.2 dB without it. Because the sndr row already misses at ff_hot without the
fault, the `faults` check of the CI run of ca32502 could not tell the fault apart and failed it, and
it stands in `signoff/pending` until the sndr row passes at every corner.

### Logic bench and reset test

The logic bench compares every code of the model with a cyclic conversion computed in the
testbench, in which ideal stages with the same thresholds give the decisions and their weights are
summed directly. The reference must itself lie within 1 LSB of 2048 (vin - 0.25), clamped to 0 and
1023. The testbench moves `vin` to the next level at the fall of `sync`, as the channel multiplexer
does, and converts these inputs:

- 0.25 and 0.75 V, 1 mV beyond each, 1 LSB inside each, 0 and 1 V, which reach both ends of the code
  and of the accumulator;
- `vthp`, `vthn` and `vcm` exactly;
- for every stage from 1 to 10, inputs whose residue there lies 1 mV above and 1 mV below each
  threshold, found by inverting the ideal stages;
- 24 fixed-seed levels over the range.

Then `rst_n` is asserted 17 ns into h5, while A works, and released with `clk` high, and later
17 ns into h4, while B works, and released with `clk` low. Four levels are converted after each.

| Check | Rule |
|---|---|
| code | equal to the reference, exactly once for each conversion |
| decisions | every stage decided within 2 mV on both sides of both thresholds, in conversions whose codes matched |
| ends | codes 0 and 1023 both converted |
| `valid` | rises at the falling edge that starts h1 of the next conversion, lasts one clock period, never in reset |
| `dout` | changes only at that edge, and is cleared by reset |
| `sync` | falls 1 to 10 ns after the falling edge that starts h1, once a conversion, with A's sample equal to `vin`; rises in h9 |

A code or an edge that never comes counts as a failure, as does a failed check.

The reset test drives `onez_seq` alone. `rst_n` is asserted at 20 ns with every input unknown, and
for 600 ns the clock and the comparator outputs are driven with x and z. The clock and fixed-seed
decisions then become known, `rst_n` is released 230 ns later between edges, and the test runs for
another 1.6 us. Every output bit (`p0`, `p9`, `valid`, `dout`) that is x or z at any time from 1 ps
after the assertion counts once. The test stops with `$fatal` unless a conversion ends after the
release.

At b7a6c28, `signoff sim signoff/onez.toml logic` printed `failures = 0` over 1345 checks, and
`signoff sim signoff/onez.toml reset` printed `unknown_outputs = 0` with three codes after the
release. Their CPU times in the Benches table are from `/usr/bin/time` on `vvp` alone. The planted
fault `tests/cases/logic_b_weight.patch` gives B's decisions 2 to 8 half their weight in the
accumulator. Applied to a copy and built with `make -B logic`, it gave 100 failures over 1354
checks. The `faults` check of the CI run of ca32502 caught it, as it caught the C2 fault.

### Logic flow

`flow/flow.py` takes `onez_seq` through the stock OpenROAD flow scripts (`make finish` in
`$FLOW_HOME`, platform `ihp-sg13g2`) from `rtl/onez_seq.sv` to a GDS in `build/flow/`, which it
empties first. `flow/config.mk` holds the flow's settings and `flow/onez_seq.sdc` the constraints.
Yosys reads the SystemVerilog through `read_slang`. The core is square at 40% utilization (6668 um2
inside a die of 119.6 um by 119.6 um, which leaves room for the platform's power ring), and global
placement aims at a density of 0.6. After hold repair the block has 252 cells (29 flip-flops, 44
repair buffers, 12 clock buffers and 17 clock inverters among them) and fills 53% of the core. The
pins lie on the upper and lower edges only. With pins on all four edges, `clk` on Metal3 met the
`VDD` rail vias of the ring at the left edge, and the router needed 3 minutes to clear that one
spacing violation. Routing uses Metal2 to Metal5 on tracks of 0.48 um in x and 0.42 um in y, which
follow the cell grid, with a global routing adjustment of 0.3. The fill contains no decap cells. The
clock tree has clusters of at most 8 sinks (the Liberty fanout limit) and buffers every 100 um.

The clock is 10 MHz (100 ns) with a 50% duty cycle. A's decisions (`hia`, `loa`) arrive within 10 ns of the falling
edge and are taken at the rising edge, and B's (`hib`, `lob`) arrive within 10 ns of the rising edge
and are taken at the falling edge, each at least 1 ns after its edge. `rst_n` arrives within 1 to
10 ns of the rising edge, and the outputs must be valid 10 ns before the capturing edge. Inputs are
driven by `sg13g2_buf_4`, and each output drives 10 fF. The clock uncertainty is 0.2 ns for setup
and 0.05 ns for hold. `set_timing_derate -early 0.95` and `-late 1.05` apply to every cell and net.
The flow repairs timing at both corners at once (`CORNERS = slow fast`) with a hold margin of
0.2 ns.

| Corner | Liberty | Parasitics |
|---|---|---|
| slow | `sg13g2_stdcell_slow_1p08V_125C.lib` | the flow's OpenRCX extraction (`6_final.spef`) |
| fast | `sg13g2_stdcell_fast_1p32V_m40C.lib` | the same extraction |

The platform has one set of extraction rules, so both corners see the same nominal wiring. After
the flow, KLayout runs the kit's minimal deck (`sg13g2_minimal.lydrc`, one thread) on `6_final.gds`
with its density rules off, because global density and fill are judged on the whole chip. With them
on, the 15 density rules flag the bare block. `flow.route_violations` adds the detailed router's final
count (`5_route_drc.rpt`) to KLayout's. OpenROAD then reads `6_final.odb` and the SPEF into both
corners with propagated clocks, and each slack figure is the worst over setup and hold, with recovery
and removal of the reset counted among them. The script also prints the setup and hold slacks apart.
It stops with an error, printing no figure, when a tool, the flow scripts, a result or a count in a
report is missing, or when the router's log and report disagree.

| Figure | Limit | Value |
|---|---|---|
| `flow.route_violations` (logic_routed) | 0 | 0 (router 0, KLayout 0) |
| `flow.slack_slow_ns` (logic_slack_slow) | at least 0 ns | 0.599 (hold; setup 38.20) |
| `flow.slack_fast_ns` (logic_slack_fast) | at least 0 ns | 0.215 (hold; setup 39.18) |

The figures are from `python3 flow/flow.py` at 9485c97, and `signoff sim signoff/onez.toml flow`
printed the same. Hold binds at both corners, and the fast corner's 0.215 ns lies just above the flow's hold margin
of 0.2 ns. The
worst setup path runs from `hia` into `acc`. The script took 111 CPU s (97.5 s user and 13.5 s
system, `/usr/bin/time`, load about 28 on 8 cores) and 117 s of wall time. Of that, detailed
routing took 35 s and global routing 15 s, each with 12 to 14 s of pin access.

## Block benches and crossings

The block benches in `benches/blocks/` are decks for `signoff sim` on configurations of their own,
outside `signoff/` so that CI does not run them: `benches/blocks/blocks.toml` (MDAC, current source
and comparator), `benches/blocks/tgen.toml` (timing generator) and `benches/blocks/zcd.toml`
(detector). For example `signoff sim benches/blocks/blocks.toml mdac_switch --corner tt`.

`make crossings` runs each block's shortest bench on `crossings/crossings.toml`, whose corners are ss
at 1.08 V and 85 C, ff at 1.08 V and 85 C, ff at 1.32 V and 0 C, sf and fs at 1.2 V and 27 C, and tt
with worst-case and with best-case passives. `isrc_dc` was run at the 33.3 + 8 uA law
at 3713bf3, `mdac_transfer` and `cmp_decision` at cbd918d, `zcd_bias` and `tgen_timing` at 0e58204, all on the
schematic, with these results.

| Bench | Result over the seven corners |
|---|---|
| `isrc_dc` | 33.8 to 34.1 uA at code 0 and 153.9 to 154.6 uA at code 15; the current falls by up to 0.60% from 0.25 to 0.76 V at code 15 at ss with 1.08 V and 85 C, over the 0.5% of the plan, and 0.40% at ff with 1.08 V and 85 C (0.08 to 0.15% elsewhere) |
| `mdac_transfer` | output error -1.05 to 1.31 mV (ff at 1.32 V and 0 C: -1.05 to -1.02 mV; ss at 1.08 V and 85 C: 1.28 to 1.31 mV), its spread over the five levels at most 0.05 mV |
| `cmp_decision` | every sign right; slowest decision 1.21 ns (1 mV below 0.5625 V at ss with 1.08 V and 85 C) |
| `zcd_bias` | 10.02 to 10.11 uA in each input pair at every corner, within 0.90 to 1.20% from 0.39 V to 0.3 V below vdd |
| `tgen_timing` | `sync` falls 2.27 to 3.38 ns after A's summing-node switch opens (at least 1 ns in the project row); the guard on B's window stays below 0.06 V while its timer reaches at most 43% of half the supply in a 50 ns half-period |

The current source therefore misses its droop budget at low supply and 85 C, and is listed in
`signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file |
| `model/` | the real-number model of the ADC |
| `rtl/`, `synth/` | the logic and its Yosys script |
| `flow/` | the OpenROAD flow's configuration, constraints and script for the logic |
| `design/` | device tables, their generator and the sizing scripts |
| `benches/` | sign-off benches, `benches/blocks/` block benches, `benches/cells/` benches of the drawn cells, `benches/logic/` the Icarus testbenches |
| `onez/` | measurement and deck code of the command benches |
| `scripts/` | netlist conversion of the synthesized logic, finger merge of the extracted cells, the per-block supply split for the power bench, the trim search for the datasheet, the model's long records and the plots |
| `signoff/` | the configuration, the copied locked limits and the pending list |
| `layout/` | the layout script and the picture script |
| `crossings/` | the configuration of the crossings run, outside CI |
| `datasheet/` | the configuration of the trim search and the transfer waveform for the datasheet, outside CI |
| `tests/` | unit tests; `tests/cases/` holds the planted faults |
| `doc/` | the datasheet, design review table, design failures and plots |
