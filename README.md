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

RESULTS_TABLE

Open items, with their reasons, are in `signoff/pending`; CI prints it.

## Use

Two commands do the whole set-up and run on a fresh machine that has the
tools below:

    make demo     # the channel at typical: held outputs of both ranges
    make test     # the measurement code's unit tests and every netlist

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
| tclsh with tcllib | measurement code and its tcltest cases |
| IHP SG13G2 kit in $PDK_ROOT | models, symbols |

## Files

| path | contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | composite, core and channel levels |
| `benches/` | channel benches; `benches/blocks/` block benches |
| `measure/` | figures from bench runs (Tcl), with `tests/` |
| `signoff/` | configuration, the locked limits and the open items (`pending`) |
| `doc/` | datasheet, design notes and design review |
