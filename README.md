# hazel-column

hazel-column is a column readout channel for an automotive CMOS image sensor
on IHP SG13G2. It takes a 4T pixel's reset and signal levels off the column
line, performs correlated double sampling and holds the amplified difference
on the column ADC's 1 pF sampling capacitor, at a pin-selected gain of 2 or 8
on a 0.5 V baseline. The amplifier is a C2OA-2 composite op-amp: op-amp A1
drives op-amp A2, which is closed by a switched capacitive divider of ratio
alpha, so that the composite has A1's accuracy and a maximally flat response
at each gain. Every device is sg13_hv MOS, cap_cmim or rppd, on one 3.0 to
3.6 V supply.

```
 pixel4t             hazel_column
 RST TX SEL --> SF --COL--+--> gain_array (C_S, SW2, C_F) --SUM--> A1 --OUT1--> A2 --+--> OUT
                          |    sum_reset (P1E) SUM<->OUT1     alpha_array X<->OUT    |
             column_load -+    cds_switch: CFB to VOB (P1) or OUT (P2), SW2 by G8,   |
                               ADC gate (P2) ---------------------------------------+--> SAMPLE (1 pF)
 MCLK --> clockgen --> P1 P1E P2 and complements      IREF --> biasbank --> VBN VBNC VBP VBPC
```

## Results

Worst figure over the corners (tt; ss and ff at -40 C and 105 C with the
supply at its own end) of `signoff run --release` on both configurations,
`signoff/hazel_column.toml` and `signoff/hazel_core.toml`, in a clean clone
after `.ci/run` passed there, on 2026-12-25. Every leaf block of the channel
is drawn and clean in DRC and LVS: the core (A1, A2, the SUM reset and both
capacitor arrays, 54,717 um2), the pixel (6 um by 6 um), the column load,
the bias bank, the clock generator and the CDS switch cell, 61,004 um2 in
all. The source column says what each figure was simulated on: the channel
with every block extracted and only the wiring between blocks estimated
("every block extracted"); the probed copy of the core that stab and noise
use, built from the leaf schematics with the extracted core's loads on SUM,
OUT1, X and OUT, whose neighbours (pixel, column load, bias bank, clock
generator, CDS switch cell) are now extracted too ("probed core, other
blocks extracted"); block benches on drawn blocks; or the real-number
model, parameterised from block runs at the same corner ("model").
`doc/results.rst` has every row at every corner, and both runs' verdicts:
SIGNOFF OPEN for hazel_column, whose one unmet row is out of reach (below),
and SIGNOFF PASS for hazel_core.

| row | limit | worst | where | source |
|---|---|---|---|---|
| held output error, typical (function_typical) | at most 1 % of full scale | 0.18 % | tt | every block extracted |
| held output error, every corner (function_corners) | at most 1 % of full scale | 0.18 % | tt | every block extracted |
| gain error, gain 2 | within ±0.5 % | -0.058 % | ff_cold | every block extracted |
| gain error, gain 8 | within ±0.5 % | -0.106 % | ff_hot | every block extracted |
| gain error over 20 mismatch samples, gain 2 / gain 8 | within ±0.5 % | -0.12 % / -0.17 % | tt | every block extracted |
| gain-8 gain error, core configuration (core_gain8_error) | within ±0.5 % | +0.053 % | tt | every block extracted |
| gain-8 settling of a 1 V step to 0.1 % | at most 1.5 us | 0.79 us | ss_hot | every block extracted |
| gain-8 INL, 17 levels, 3.0 V | at most 0.2 % of full scale | 0.014 % | ss, 105 C | every block extracted |
| input-referred noise at gain 8, 105 C (estimate) | at most 300 uV rms | 252 uV | ss_hot | probed core, other blocks extracted |
| output shift, 3.0 V to 3.6 V, gain 8 | at most 5 mV | 2.06 mV | tt | every block extracted |
| supply current at 3.3 V, 27 C | at most 150 uA | 100.2 uA | tt | every block extracted |
| phase margin: A1 reset loop / A2 reset loop | at least 45 deg | 80 / 88 deg | ff_hot | probed core, other blocks extracted |
| phase margin: composite at gain 8 / gain 2 | at least 45 deg | 62 / 55 deg | ff_hot | probed core, other blocks extracted |
| closed-loop peaking at gain 8 / gain 2 | at most 1 dB | 0.07 / 0.26 dB | ff_hot | probed core, other blocks extracted |
| small-step overshoot at gain 8 / gain 2 | at most 12 % | 0.016 / 0.013 % | ff_cold / tt | every block extracted |
| offset sigma at gain 8, 20 samples (stretch) | at most 1 mV | 0.59 mV | tt | every block extracted |
| gain-8 settling at 125 C (stretch) | at most 1.5 us | 0.84 us | ss_cold | every block extracted |
| 1 + alpha against 2 + code, worst of 16 codes (divider_alpha_error) | within 5 % | 3.9 % | ff_hot | every block extracted |
| divider X parasitic (the plan's budget) | at most 30 fF | 146 fF, out of reach | ff_hot | every block extracted |
| model against transistors, gain-8 gain | at most 0.3 % | 0.090 % | tt | model; transistor run with every block extracted |
| 256-step ramp INL through the model, gain 8 / gain 2 | at most 0.2 % of full scale | 0.0012 % / 0.00076 % | ss_cold | model |
| drawn pixel's conversion gain at FD (hazel_core) | at least 20 uV per electron | 21.7 | ss_hot | drawn pixel |
| drawn clock generator's least non-overlap (hazel_core) | at least 5 ns | 8.5 ns | ff_cold | drawn clock generator |
| area of the six drawn cells | | 61,004 um2 | | drawn cells |

Every figure but the model's is from a transistor simulation. The 20-sample rows use the
kit's mismatch models with fixed seeds. Noise is an estimate from .noise in
each phase's static configuration with the sampled terms added. The divider
selects its binary groups at their top plates, and C_alpha1 and the fixed
pair are trimmed from the extracted core, so every code's 1 + alpha lies
within 5 % of 2 + code at every corner (`doc/alpha.rst`). The stated codes
are 3 at gain 8 and 1 at gain 2. X's parasitic cannot hold the plan's 30 fF
at every code, because every selected half-unit's top plate and its group's
wiring stay on X (145 fF at code 15), and the row is out of reach with four
recorded attempts (design notes, Divider groups selected on X).

Three planted faults are caught in CI: a bias bank mirror ratio off by one
unit in the drawn bank (row bias_pmos_unit), A2's Miller capacitor drawn at
a quarter of its size in its leaf schematic (row a2_margin_loaded), and the
SUM shields moved onto the SUM track in the core's layout (LVS).

At a release, divider_x_parasitic stands as out of reach with its records,
because X carries every selected half-unit's top plate and its group's
wiring, and no drawing of the top-plate divider can hold the plan's 30 fF
at code 15 (four recorded attempts, design notes, Divider groups selected on
X). As signoff's help says of such a row, the channel's configuration then
ends SIGNOFF OPEN, naming the row, and exits 0; every other row of both
configurations is met. An ordinary run, as in `.ci/run`, ends the same way.
Beside that row, `signoff/pending` holds only two finds in the kit's files
(kit_deck_lub and kit_deck_wide_spacing): the kit's DRC deck misses two
kinds of LU.b and wide-line spacing violations, so `layout/kit_rules.tcl`
measures both rules on every drawn cell (`make rules`, which prints each
cell's worst LU.b distance).

The channel has no synthesised logic. Its only digital parts are the clock
generator's non-overlapping gates and the G8 and code inverters, which are
transistor-level in their leaf cells and simulated with the channel, and G8
and A3..A0 are static pins. So there is no logic bench, flow or logic fault.

Open items, with their reasons, are in `signoff/pending`; CI prints it.

## Use

Two commands do the whole set-up and run on a fresh machine that has the
tools below:

    make demo     # the channel at typical: held outputs of both ranges
    make test     # unit tests, every netlist, every drawn block and the own rule check

`make model` runs the real-number model's bench at tt: the block runs, the
model's parameters, its gain-8 agreement with a transistor run and both
256-step ramps.

`make demo` prints the func bench's figures at tt, among them the held
outputs of the three judged cycles (`out1_v` and `out3_v` at gain 8, `out2_v`
at gain 2). `.ci/run` runs `make test` and then `signoff run` on every
configuration in `signoff/`. The last line of a sign-off run is its verdict,
and only SIGNOFF PASS is signed off; while items stand in `signoff/pending`
the run ends SIGNOFF OPEN.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice | every bench |
| Icarus Verilog (iverilog, vvp) | the real-number model, in the model bench |
| xschem | leaf-cell netlists, in batch |
| Magic | every drawn block, from the kit's device generators (`make core blocks`) |
| KLayout's Python module ($PYTHON_EXE) | reading each block's GDS for the project's own rule check (`make rules`) and the layout plots (`make layout-plots`) |
| tclsh with tcllib | measurement code and its tcltest cases; `make results` |
| gnuplot | `make plots`, the datasheet's curves (not used by CI) |
| IHP SG13G2 kit in $PDK_ROOT | models, symbols |

## Files

| path | contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `layout/` | the Magic Tcl scripts of every drawn block, run by `draw.tcl`: the core (`core.tcl` with `arrays.tcl`, `opamps.tcl` and `paint.tcl`), the pixel and column load (`pixel.tcl`), the bias bank (`bias.tcl`), the CDS switch cell (`switches.tcl`) and the clock generator (`clocks.tcl`); the own rule check and the probed copy's loads |
| `spice/` | composite, core and channel levels |
| `benches/` | channel benches; `benches/blocks/` block benches |
| `model/` | the real-number SystemVerilog model, its testbench, its bench script and its block decks |
| `measure/` | figures from bench runs and the model's parameters (Tcl), with `tests/` |
| `signoff/` | configurations (`hazel_column`, kind models, the channel; `hazel_core`, kind analog, the six drawn cells), the locked limits and the open items (`pending`) |
| `doc/` | datasheet, choice of alpha, results, stability sweep, design notes and design review |
