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
 pixel4t (bench)     hazel_column
 RST TX SEL --> SF --COL--+--> gain_array (C_S, SW2, C_F) --SUM--> A1 --OUT1--> A2 --+--> OUT
                          |    sum_reset (P1E) SUM<->OUT1     alpha_array X<->OUT    |
             column_load -+    cds_switch: CFB to VOB (P1) or OUT (P2), SW2 by G8,   |
                               ADC gate (P2) ---------------------------------------+--> SAMPLE (1 pF)
 MCLK --> clockgen --> P1 P1E P2 and complements      IREF --> biasbank --> VBN VBNC VBP VBPC
```

## Results

Worst figure over the corners (tt; ss and ff at -40 C and 105 C with the
supply at its own end) of the last whole `signoff run signoff/hazel_column.toml`,
from the schematics with the kit's junction areas and estimated wire loads.
No layout is drawn yet, so no figure comes from an extracted layout, and the
model is not built. `doc/results.rst` has every row at every corner.

| row | limit | worst | where |
|---|---|---|---|
| held output error, typical (function_typical) | at most 1 % of full scale | 0.36 % | tt |
| held output error, every corner (function_corners) | at most 1 % of full scale | 0.48 % | ff_cold |
| gain error, gain 2 | within ±0.5 % | +0.018 % | ff_cold |
| gain error, gain 8 | within ±0.5 % | +0.091 % | ff_cold |
| gain error over 20 mismatch samples, gain 2 / gain 8 | within ±0.5 % | -0.13 % / -0.17 % | tt |
| gain-8 settling of a 1 V step to 0.1 % | at most 1.5 us | 1.23 us | ss_hot |
| gain-8 INL, 17 levels, 3.0 V | at most 0.2 % of full scale | 0.010 % | ss, -40 C |
| input-referred noise at gain 8, 105 C (estimate) | at most 300 uV rms | 208 uV | ff_hot |
| output shift, 3.0 V to 3.6 V, gain 8 | at most 5 mV | 4.75 mV | tt |
| supply current at 3.3 V, 27 C | at most 150 uA | 94.8 uA | tt |
| phase margin: A1 reset loop / A2 reset loop | at least 45 deg | 77 / 87 deg | ss_cold |
| phase margin: composite at gain 8 / gain 2 | at least 45 deg | 63 / 52 deg | ss_cold |
| closed-loop peaking at gain 8 / gain 2 | at most 1 dB | 0.08 / 0.54 dB | ff_hot |
| offset sigma at gain 8, 20 samples (stretch) | at most 1 mV | 1.21 mV, missed | tt |
| gain-8 settling at 125 C (stretch) | at most 1.5 us | 1.28 us | ss_cold |
| model agreement and 256-step ramp INL | | not built | |

Every figure is from the schematic. The 20-sample rows use the kit's
mismatch models with fixed seeds. Noise is an estimate from .noise in each
phase's static configuration with the sampled terms added.

Open items, with their reasons, are in `signoff/pending`; CI prints it.

## Use

Two commands do the whole set-up and run on a fresh machine that has the
tools below:

    make demo     # the channel at typical: held outputs of both ranges
    make test     # unit tests, every netlist, the drawn core and its own rule check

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
| xschem | leaf-cell netlists, in batch |
| Magic | the drawn core, from the kit's device generators (`make core`) |
| KLayout's Python module ($PYTHON_EXE) | reading the core's GDS for the project's own rule check (`make rules`) and the layout plot |
| tclsh with tcllib | measurement code and its tcltest cases; `make results` |
| gnuplot | `make plots`, the datasheet's curves (not used by CI) |
| IHP SG13G2 kit in $PDK_ROOT | models, symbols |

## Files

| path | contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `layout/` | the core's Magic Tcl script (`core.tcl`, with `arrays.tcl` and `opamps.tcl`), the own rule check and the probed copy's loads |
| `spice/` | composite, core and channel levels |
| `benches/` | channel benches; `benches/blocks/` block benches |
| `measure/` | figures from bench runs (Tcl), with `tests/` |
| `signoff/` | configurations (`hazel_column`, kind models; `hazel_core`, kind analog), the locked limits and the open items (`pending`) |
| `doc/` | datasheet, choice of alpha, results, stability sweep, design notes and design review |
