# Onez

Onez is a 10-bit, 2 MS/s cyclic ADC on IHP SG13G2 for the multiplexed output of a 32-channel neural
recording chip, which it digitizes at 20 kS/s per channel. It is built from two comparator-based
switched-capacitor (CBSC) stages that pass the residue back and forth. Each stage presets its output
node to a level chosen by its sub-ADC decision, so every ramp is short and ends near its target, and
a 4-bit trim of the charging current cancels the remaining overshoot. The supply is 1.08 to 1.32 V on
`sg13_lv` devices, over 0 to 85 C.

```
                 vin (5 kohm source)
                  |
                  | xs (h0 only)
          +-------+--------+                      +----------------+
  outb -->| MDAC A         |-- outa ------------->| MDAC B         |-- outb --> (to A)
          | C1, C2 0.5 pF  |                      | C1, C2 0.5 pF  |
          | bootstrapped   |<-- isrc A            | bootstrapped   |<-- isrc B
          | switches       |    (50-130 uA, trim) | switches       |    (50-130 uA, trim)
          +---+------------+                      +---+------------+
              | vxa                                   | vxb
              +------------> onez_zcd <---------------+   (steers the current off)
  sub-ADC A (2 StrongARM) reads outb       sub-ADC B (2 StrongARM) reads outa
  onez_tgen: phases from clk               onez_seq: sequencing and 1.5-bit correction
```

## Results

Every figure below is from the schematic with estimated wire loads; no block is drawn yet. The run
that made each figure is named beside it.

RESULTS_TABLE

## Use

`signoff` is a tool that this project needs: it judges every row of the specification. Only a last
line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the logic views, then converts the 16 levels at tt and prints the codes and the INL |
| `make test` | what CI runs: the unit tests of the measurement code, then `signoff run signoff/onez.toml` |

The machine must have ngspice 45 with `d_cosim` for Icarus, Icarus Verilog, Yosys, `signoff` and the
IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` checks them and stops with a message naming what is
missing.

## Design

| Cell | Copies | File | Function |
|---|---|---|---|
| `onez_mdac` | 2 | `spice/onez_mdac.sp` | C1 and C2 with bootstrapped sampling, ext, reset and reference switches, NMOS preset switches |
| `onez_isrc` | 2 | `spice/onez_isrc.sp` | cascoded PMOS current source, four binary trim legs, steered between the output and a dump |
| `onez_zcd` | 1 | `spice/onez_zcd.sp` | two input pairs with steered drains, gain stages, inverter threshold stage, trip latch and steering enables, bias distribution |
| `onez_cmp` | 4 | `spice/onez_cmp.sp` | PMOS-input StrongARM comparator with SR latch |
| `onez_tgen` | 1 | `spice/onez_tgen.sp` | phases, strobes, preset and transfer windows from kit cells and RC delay elements |
| `onez_sadc` | 2 | `spice/onez_sadc.sp` | two comparators and the decoder (level above the leaves) |
| `onez_stage` | 2 | `spice/onez_stage.sp` | MDAC, current source and sub-ADC (level above the leaves) |
| `onez_core` | 1 | `spice/onez_core.sp` | the analog core with reference wires and inter-block wire loads |
| `onez_adc` | 1 | `spice/onez_adc.sp` | the core and the logic, with the ports below |
| `onez_seq` | 1 | `rtl/onez_seq.sv` | conversion sequencing and 1.5-bit redundancy correction |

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
| `trim3` to `trim0` | input | charging-current trim code, 8 before trim |
| `dout9` to `dout0` | output | conversion result |
| `valid` | output | high for one clock period when `dout` is new |
| `sync` | output | high while MDAC A samples `vin`, for the channel multiplexer |

### Timing

A conversion takes ten half-periods (h0 to h9). MDAC A works while `clk` is low and B while it is
high. In h0, B only takes the tenth decision of the previous conversion, and `vin` is driven onto its
output node through its ext switch, where A samples it. Within each half-period the summing-node
switch of the working MDAC opens first, which fixes the sample, its sub-ADC strobes next, and its
sampling switches open only after the decision, because their turn-off kicks the node that the
comparators read. The preset window, the detector re-arm and the transfer window follow. The times
at each corner are printed by `benches/blocks/tgen_timing.sp`.

## Benches

BENCH_TABLE

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file |
| `rtl/`, `synth/` | the logic and its Yosys script |
| `design/` | device tables, their generator and the sizing scripts |
| `benches/` | sign-off benches, `benches/blocks/` block benches |
| `onez/` | measurement and deck code of the command benches |
| `scripts/` | netlist conversion of the synthesized logic |
| `signoff/` | the configuration, the copied locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds the planted fault |
| `doc/` | design review table and design failures |
