hazel-column datasheet
======================

hazel-column is one column readout channel for a CMOS image sensor on IHP
SG13G2. It samples a 4T pixel's reset level from the column line, takes the
signal level after charge transfer, and holds the amplified difference on the
column ADC's 1 pF sampling capacitor:

    SAMPLE = VOB + G (V_reset - V_signal),  G = 2 or 8

The amplifier is a C2OA-2 composite op-amp. A1 sets the accuracy and drives
A2, which is closed by a capacitive divider of ratio alpha; the outer loop is
the gain capacitor array. Both op-amps are autozeroed every cycle, so the
output offset is the summing node's charge injection alone. Every device is
sg13_hv MOS, cap_cmim or rppd.

Every leaf block of the channel is drawn and extracted: the core (both
op-amps, the SUM reset and both capacitor arrays), the pixel, the column
load, the bias bank, the clock generator and the CDS switch cell. Figures in
this datasheet come from ``signoff run signoff/hazel_column.toml`` and
``signoff run signoff/hazel_core.toml``, and each names its source: the
channel with every block extracted, where only the wiring between blocks is
estimated; the probed copy of the core for stability and noise, built from
the leaf schematics with the extracted core's loads on SUM, OUT1, X and OUT,
beside the other blocks extracted; block benches on an extracted block; or
the op-amps' and switches' block schematics, which carry the kit's junction
areas and estimated wire loads. The three model rows come from the
real-number model (``doc/model.rst``), whose parameters come from block runs
at the same corner. ``doc/results.rst`` holds every row at every corner from
that run.

The channel has no synthesised logic. The clock generator's non-overlapping
gates and the G8 and code inverters are transistor-level parts of their leaf
cells and are simulated with the channel, and G8 and A3..A0 are static pins,
so there is no logic testbench, flow or logic fault.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V
   * - COL
     - analog in
     - column line: the CDS capacitors' bottom plates and the column sink
   * - VOB
     - analog in
     - output baseline, 0.5 V; also A1's reference input
   * - IREF
     - current in
     - 5 uA reference into the pin
   * - MCLK
     - digital in
     - master clock, 0 to VDD; high is the reset phase
   * - G8
     - digital in
     - 1 selects gain 8, 0 gain 2
   * - A3 A2 A1 A0
     - digital in
     - alpha code, 1 + alpha = 2 + code within 5 %
   * - OUT
     - analog out
     - composite output, for test
   * - SAMPLE
     - analog out
     - ADC side of the sampling switch, where the 1 pF load sits

The pixel array has its own supply vpix (3.3 V within 3 %), which is also the
high level of the pixel's RST and TX pulses. Column current flows from vpix
through the pixel's source follower into the channel's 12 uA sink.

Operation
---------

.. list-table::
   :header-rows: 1

   * - phase
     - MCLK
     - what happens
   * - reset
     - high
     - P1E and P1 are high. A1 is shorted to unity gain at SUM and A2 at the
       divider node X, which empties the divider. C_F's bottom plate sits at
       VOB. The pixel is reset and the column settles at its reset level.
   * - sample
     - falls
     - P1E falls first, so SUM and X float before the bottom plates switch;
       C_S then holds the column's reset level.
   * - amplify
     - low
     - P2 is high: C_F joins OUT and the ADC switch closes. The TX pulse moves
       the column to its signal level and OUT settles.
   * - hold
     - rises
     - P2 falls, the ADC switch opens and SAMPLE holds the result.

MCLK runs at a 3.2 us period and stays low for 1.55 us, which leaves P2 about
1.5 us. The clock generator keeps at least 5 ns between the phases at every
corner (``clockgen_tran`` on the drawn generator: 8.5 ns at ff_cold, the least).

G8 and A3..A0 are static levels. They may change only while MCLK is high, no
sooner than 50 ns after its rising edge and no later than 600 ns before its
falling edge, so that P2 has ended and the column has settled again after the
switched pair moves between COL and CFB before the reset level is sampled. A
change inside that window corrupts nothing; a change outside it corrupts the
cycle in progress, and the next cycle is correct again. The ``pins`` bench
changes the pins at both limits and during P2 at every corner.

Ranges
------

.. list-table::
   :header-rows: 1

   * - range
     - G8
     - A3..A0
     - C_S / C_F
     - column full scale
     - output full scale
   * - gain 8
     - 1
     - 0011 (1 + alpha = 5.09)
     - 8 / 1 units of 250 fF
     - 0.25 V
     - 0.5 V to 2.5 V
   * - gain 2
     - 0
     - 0001 (1 + alpha = 3.06)
     - 6 / 3 units
     - 0.6 V
     - 0.5 V to 1.7 V

Each code gives its range the measured response nearest to maximally flat
(a Q of 0.67 at both gains at tt, read from the closed-loop response). The
code selects binary groups of the divider at their top plates, and on the
extracted core every code's 1 + alpha lies within 3.9 % of 2 + code at every
corner. The derivation, the extracted ratios and the Q at every corner are in
``doc/alpha.rst``. The other codes are for test; ``doc/stability_sweep.rst``
records the margin, peaking and Q of all 16 codes in both ranges at tt.

Layout
------

Every leaf block of the channel is drawn by the project's Magic Tcl scripts
(``layout/draw.tcl`` with ``core.tcl``, ``pixel.tcl``, ``bias.tcl``,
``clocks.tcl`` and ``switches.tcl``) from the kit's device generators, and each
is clean in the kit's DRC deck and in LVS (``signoff run
signoff/hazel_core.toml``). Every port is labelled on metal in the block's
top cell, and every block has its own substrate ties. ``layout/kit_rules.tcl``
measures LU.b (every N+ area within 20 um of a substrate tie) and the
wide-line spacing rules on each block's GDS as well (``make rules``). Only the
wiring between blocks is an estimate (``spice/channel.spice``).

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
     - worst LU.b distance
   * - core
     - 431.05 um x 126.94 um
     - 54,717 um2
     - 10.8 um
   * - pixel4t
     - 6.00 um x 6.00 um
     - 36 um2
     - 3.8 um
   * - column_load
     - 53.98 um x 9.77 um
     - 527 um2
     - 8.5 um
   * - biasbank
     - 100.92 um x 26.48 um
     - 2,672 um2
     - 8.8 um
   * - clockgen
     - 137.40 um x 17.46 um
     - 2,399 um2
     - 1.8 um
   * - cds_switch
     - 29.81 um x 21.89 um
     - 653 um2
     - 3.8 um
   * - sum of the six cells
     -
     - 61,004 um2
     -

.. figure:: core_layout.png

   The core, west to east: gain array, SUM reset (under A1's west end), A1,
   A2 and alpha array.

Both capacitor arrays are common-centroid inside a ring of dummies. The gain
array is 3 by 3 units of 12.86 um with C_F at the centre and the SW2 pair
point-symmetric about it. The alpha array is 8 by 8 positions at the pitch
of its 5.72 um half-units, every group a point-symmetric pair, and the layout
script checks each group's centroid against the array's centre. C_alpha1 and
the fixed pair take the four centre positions, so that X's track to the
switches is short. Each group's top plates are joined on TopMetal1 and leave
on Metal5 tracks in the gaps between grounded bottom plates. SUM runs from
the gain array to A1 on its own TopMetal2 track between two grounded shields,
and no OUT, CFB or COL wire crosses it. Both op-amp input
pairs are interdigitated in two-finger halves with a dummy finger at each
end.

Extracted wiring loads of the core's main nets, against the estimates that
the schematics carried:

.. list-table::
   :header-rows: 1

   * - net
     - extracted, to every other net
     - schematic estimate
   * - SUM
     - 45 fF
     - 15 fF
   * - OUT1
     - 72 fF
     - 28 fF
   * - X
     - 28 fF, and 18 fF to 37 fF on each group's plates, track and bus, which X carries while the group is selected
     - none on X, the group estimates in the alpha array
   * - OUT
     - 59 fF
     - 45 fF

The bias bank's NMOS mirror is one row of twelve 8u/4u units, a dummy at
each end and M2, M3 and M8 (five, four and one units) interdigitated about
the centre; its cascodes M1, M4 and M9 form a second row in the same order,
and M5 and M6 a PMOS row of 2u/2u units between dummies. The clock
generator's gates stand in one NMOS and one PMOS row, with its three 135 um
rppd delay resistors below them and their three cap_cmim above the east end.
In the CDS switch cell the ADC gate and its half-size dummies sit at the east
end, so that SAMPLE's wiring stays off the OUT and clock wiring: the
extracted coupling onto SAMPLE is 0.07 fF from OUT and 0.29 fF and 0.30 fF
from P2 and P2B, and the held sample moves by less than 0.08 mV per volt of
OUT (``adc_hold``, hazel_core).

.. figure:: pixel4t_layout.png

   The pixel, 6 um by 6 um: the open photodiode area above, the device strip
   with C1 over the follower and select device below.

.. figure:: column_load_layout.png

   The column sink, twelve 8 um fingers over its tie rail.

.. figure:: biasbank_layout.png

   The bias bank: mirror row below, cascode row above, the PMOS row at the
   north-east end.

.. figure:: clockgen_layout.png

   The clock generator: delay resistors along the south edge, the logic
   rows, and the delay capacitors at the east end.

.. figure:: cds_switch_layout.png

   The CDS switch cell, with the ADC gate at the east end.

The plots are written from the GDS by ``make layout-plots``
(``doc/layout_png.py``).

Pixel
-----

The pixel's source follower is the channel's first block, and the pixel is
drawn and extracted with the rest of the channel. Only the photodiode is the
bench's: a photocurrent drawn through TX during the transfer pulse, with the
photodiode node returned to the floating diffusion's level while TX is low,
as a pinned photodiode emptied by every transfer would be.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - M1, RST
     - sg13_hv_nmos 0.3u / 0.5u
     - narrowest gate, least feedthrough onto FD as RST falls
   * - M2, TX
     - sg13_hv_nmos 0.3u / 0.5u
     - narrowest gate, least kick onto FD as TX rises
   * - M3, source follower
     - sg13_hv_nmos 2u / 0.5u
     - transconductance for the column's settling, about a fifth of FD
   * - M4, row select
     - sg13_hv_nmos 2u / 0.45u
     - little series resistance in triode at a vpix gate
   * - C1, FD capacitor
     - cap_cmim 1.55 um x 1.55 um, 3.85 fF
     - sets FD for at least 20 uV per electron on the drawn pixel at every corner

The pixel is drawn at a 6.0 um pitch, as a 6.0 um by 6.0 um tile. Its
devices, contacts and wiring lie in a strip 2.95 um high along the bottom
edge, where the follower and the select device share one diffusion and C1
sits over them on MIM and Metal5. The photodiode's area above the strip,
6.0 um by 3.05 um (18.3 um2), is left open, with no device, contact or metal
and a fill-blocking marker, and is labelled ``photodiode``; it is a fill
factor of 51 % of the tile. TX faces that area and its PD port is labelled
at the transfer gate's source. FD is labelled in the top cell, where the
benches reach it.

The column is loaded by a 12 uA sink of twelve bias-bank units. After a
gain-8 step it enters its 0.125 mV band (0.1 % of the 1 V output step over
the gain) at most 0.76 us after P2 rises, at ss_hot (``settle``
bench, every block extracted, ``col_settle_us``).

The floating diffusion holds C1, M3's overlap to VPIX and its bootstrapped
gate-source capacitance (about 1.5 fF), the junctions and overlaps of M1 and
M2, and about 1.5 fF of drawn wire, via stack and MIM strap. The
``pixel_headroom`` bench takes 1 fC from the floating diffusion after its
last transfer and reads the capacitance and the conversion gain from the
step (drawn and extracted pixel, ``pixel_headroom`` in the release run):

.. list-table::
   :header-rows: 1

   * - corner
     - FD capacitance
     - conversion gain at FD
     - at the column
   * - tt
     - 7.01 fF
     - 22.9 uV/e-
     - 19.2 uV/e-
   * - ss_cold
     - 7.36 fF
     - 21.8 uV/e-
     - 18.3 uV/e-
   * - ss_hot
     - 7.38 fF
     - 21.7 uV/e-
     - 17.9 uV/e-
   * - ff_cold
     - 6.64 fF
     - 24.1 uV/e-
     - 20.6 uV/e-
   * - ff_hot
     - 6.65 fF
     - 24.1 uV/e-
     - 20.2 uV/e-

Corners
-------

Every row is held at five corners. The pixel supply vpix moves with the
corner's process, not with VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - resistors, capacitors
     - VDD
     - vpix
     - temperature
   * - tt
     - typical
     - typical
     - 3.3 V
     - 3.3 V
     - 27 C
   * - ss_cold
     - slow
     - worst case
     - 3.0 V
     - 3.2 V
     - -40 C
   * - ss_hot
     - slow
     - worst case
     - 3.0 V
     - 3.2 V
     - 105 C
   * - ff_cold
     - fast
     - best case
     - 3.6 V
     - 3.4 V
     - -40 C
   * - ff_hot
     - fast
     - best case
     - 3.6 V
     - 3.4 V
     - 105 C

The gain rows also run 20 fixed-seed mismatch samples at tt. The INL row
runs at 3.0 V at -40 C and 105 C for each process, the noise row at 105 C,
and the 125 C settling row at 125 C.

Characteristics
---------------

Worst figures over the corners of ``signoff run
signoff/hazel_column.toml --release`` and ``signoff run
signoff/hazel_core.toml --release`` of 2026-12-25, recorded row by row and
corner by corner in ``doc/results.rst``. The source column is what the row's
bench simulates, as described above. Every row holds except the divider's
parasitic on X, which is printed as missed with its worst figure.

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
     - worst
     - where
     - source
   * - gain error, gain 2
     - within ±0.5 %
     - -0.058 %
     - ff_cold
     - every block extracted
   * - gain error, gain 8
     - within ±0.5 %
     - -0.106 %
     - ff_hot
     - every block extracted
   * - gain error, 20 mismatch samples, gain 2 / gain 8
     - within ±0.5 %
     - -0.12 % / -0.17 %
     - tt
     - every block extracted
   * - gain error at gain 8, core configuration (``core_gain8_error``)
     - within ±0.5 %
     - +0.053 %
     - tt
     - every block extracted
   * - held output error, both ranges, mid-scale, at tt
     - 1 % of full scale
     - 0.18 %
     - tt
     - every block extracted
   * - held output error, both ranges, mid-scale
     - 1 % of full scale
     - 0.18 %
     - tt
     - every block extracted
   * - gain-8 settling, 1 V step to 0.1 %
     - 1.5 us
     - 0.79 us
     - ss_hot
     - every block extracted
   * - gain-8 settling at 125 C
     - 1.5 us (stretch)
     - 0.84 us
     - ss_cold, ss_hot
     - every block extracted
   * - gain-8 INL, 0.5 V to 2.5 V, 17 levels, 3.0 V
     - 0.2 % of full scale
     - 0.014 %
     - ss, 105 C
     - every block extracted
   * - input-referred noise, gain 8, 105 C (estimate)
     - 300 uV rms
     - 252 uV rms
     - ss_hot
     - probed core, extracted loads, other blocks extracted
   * - output shift, 3.0 V to 3.6 V, gain 8, fixed column signal
     - 5 mV
     - 2.06 mV
     - tt
     - every block extracted
   * - supply current, 3.3 V, 27 C (VDD and the column current)
     - 150 uA
     - 100.2 uA
     - tt
     - every block extracted
   * - output offset sigma at gain 8, 20 samples
     - 1 mV (stretch)
     - 0.59 mV
     - tt
     - every block extracted
   * - phase margin, A1 / A2 in their reset loops
     - 45 deg
     - 80 / 88 deg
     - ff_hot
     - probed core, extracted loads, other blocks extracted
   * - phase margin, composite at gain 8 / gain 2
     - 45 deg
     - 62 / 55 deg
     - ff_hot
     - probed core, extracted loads, other blocks extracted
   * - closed-loop peaking, gain 8 / gain 2
     - 1 dB
     - 0.07 / 0.26 dB
     - ff_hot
     - probed core, extracted loads, other blocks extracted
   * - overshoot of a small baseline step, gain 8 / gain 2
     - 12 %
     - 0.016 / 0.013 %
     - ff_cold / tt
     - every block extracted
   * - column difference at the gain-2 full scale, sink saturated
     - 0.6 V, 50 mV above saturation
     - 0.619 V, 334 mV
     - ss_cold
     - every block extracted
   * - pin changes at the window's limits
     - 1 % of full scale
     - 0.18 %
     - tt
     - every block extracted
   * - 1 + alpha at the stated codes, gain 8 / gain 2
     - within 5 % of 5 / 3
     - 5.03 to 5.16 / 3.02 to 3.12
     - every corner
     - every block extracted
   * - parasitic on the divider node X, worst code
     - 30 fF
     - 146 fF, out of reach
     - ff_hot
     - every block extracted
   * - model against transistors, gain-8 gain
     - 0.3 %
     - 0.090 %
     - tt
     - model; transistor run with every block extracted
   * - 256-step ramp INL, gain 8 / gain 2
     - 0.2 % of full scale
     - 0.0012 % / 0.00076 %
     - ss_cold
     - model
   * - area of the six drawn cells
     -
     - 61,004 um2 (core 54,717 um2)
     -
     - drawn cells

.. figure:: closed_loop.png

   Closed-loop response from the column to OUT at tt, both ranges with their
   stated codes (``stab`` bench, the probed core with the extracted core's
   loads, the other blocks extracted).

.. figure:: settling.png

   Gain-8 output steps at tt after a 0.5 V and a 2.5 V previous sample, with
   the drawn pixel and transfer pulse (``settle`` bench, every block
   extracted).

.. figure:: ramp_inl.png

   Deviation of the held output from its best-fit line over a 256-step ramp
   in each range at tt (real-number model, ``model`` bench, parameters from
   the block runs at tt).

.. figure:: supply_shift.png

   Gain-8 held output against VDD at tt, as a shift from its value at 3.0 V,
   for a fixed column signal and as run (``make supply-sweep``, the
   ``supply`` bench with every block extracted, ``doc/supply_sweep.txt``).

Noise is an estimate. ngspice has no periodic noise analysis and its devices
are silent in transient, so the ``noise`` bench integrates .noise in the
static reset configuration (for the noise frozen on SUM, the column and CFB
at the sampling edges) and in the static amplify configuration (for the noise
held on the ADC capacitor), from 1 kHz, and adds the terms as uncorrelated.
The pixel term includes the transfer gate's channel noise, which the bench
needs to hold the floating diffusion in a static state.

Budgets
-------

The plan's budgets, restated from the terms that the benches print at their
worst corner in the same run (``gain``, ``settle``, ``noise`` and ``supply``
benches; the channel with every block extracted, noise on the probed copy).

.. list-table:: Gain error at gain 8
   :header-rows: 1

   * - term
     - plan
     - measured
     - where
   * - finite loop gain
     - 0.05 % low
     - 0.013 % low
     - ss_hot
   * - settling residue at the sampling edge
     - 0.02 % low
     - 0.003 % high
     - ss_hot
   * - ADC gate injection, signal part
     - 0.08 % high
     - 0.002 % low
     - ss_hot
   * - capacitor ratio, wiring on SUM and the rest
     - 0.05 % low
     - 0.092 % low
     - ff_hot
   * - mismatch, worst of 20 samples
     - 0.25 % (3 sigma)
     - 0.17 %
     - tt
   * - total, worst corner and worst sample
     - 0.45 %
     - 0.106 % and 0.17 %
     - ff_hot, tt

.. list-table:: Gain-8 settling of a 1 V step
   :header-rows: 1

   * - term
     - plan
     - measured
     - where
   * - column settled to 0.125 mV (0.1 % of the output step over 8)
     - 0.32 us with the transfer pulse
     - 0.76 us
     - ss_hot
   * - output settled to 1 mV
     - 1.2 us
     - 0.79 us
     - ss_hot
   * - lowest OUT during the transfer pulse (the TX kick)
     - above the output floor
     - 0.43 V
     - ff_cold

The output follows the column, so the column's own settling sets the
output's: the loop adds 0.03 us at ss_hot.

.. list-table:: Input-referred noise at gain 8, 105 C (estimate)
   :header-rows: 1

   * - term
     - plan
     - measured at ss_hot
   * - SUM in reset, frozen at the sampling edge (kT/C on SUM included)
     - 150 uV
     - 152 uV
   * - column in reset (pixel, column load, transfer gate)
     - 160 uV
     - 158 uV
   * - CFB in reset
     - 15 uV
     - 13 uV
   * - amplify phase, held on the ADC capacitor (A1, A2, ADC kT/C)
     - 130 uV
     - 125 uV
   * - total, added as uncorrelated
     - 255 uV
     - 252 uV

The column term is set by the pixel that fits a 6 um pitch: its small source
follower's 1/f noise is integrated from 1 kHz, which correlated double
sampling would partly cancel in a real readout. At the pixel's conversion
gain at the column at the three noise corners (17.9 to 20.2 uV per
electron) the total is 11.7 to 14.1 electrons.

.. list-table:: Output shift between 3.0 V and 3.6 V at gain 8
   :header-rows: 1

   * - term
     - plan
     - measured
     - where
   * - held output moved, as run
     - 2 mV
     - 0.83 mV
     - ss_hot
   * - for a fixed column signal (the row's figure)
     - 2 mV
     - 2.06 mV
     - tt

The SUM reset's charge no longer follows VDD (its gate level and its falling
edge are set by a bias unit and two diodes). With every block drawn, the
shift for a fixed column signal reads 2.06 mV at tt, above the plan's 2 mV
term and within the specification's 5 mV; the held output as run moves by
0.44 mV there, because the column difference itself moves by 0.25 % between
the two supplies. Which drawn block causes the rise from 1.12 mV was not
run (design notes, Figures that moved with the drawn blocks).

Real-number model
-----------------

The SystemVerilog model of the channel (``doc/model.rst``) takes w1, w2, the
op-amps' DC gains and slew rates, the gain array's capacitances, the SUM
reset's charge, the divider's ratio and the ADC gate's hold step from block
runs at each corner. At every corner it agrees with a transistor run of the
gain bench (every block extracted) on gain-8 gain to within 0.003 % to
0.090 %. Its 256-step ramps depart from their best-fit lines by at most
0.0012 % of full scale at gain 8 and 0.00076 % at gain 2. That is the bow
left by A1's and A2's gain against output level and by the ADC gate's hold
step. The transistors' 17-level INL is 0.007 % to 0.014 %, which the
model's bow does not account for.
