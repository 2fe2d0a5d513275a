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

The core (both op-amps, the SUM reset and both capacitor arrays) is drawn and
extracted. Figures in this datasheet come from ``signoff run
signoff/hazel_column.toml``, and each names its source: the channel with the
core extracted and its neighbours (pixel, column load, bias bank, clock
generator, CDS switches) from their schematics; the probed copy of the core
for stability and noise, built from the leaf schematics with the extracted
core's loads on SUM, OUT1, X and OUT; or block schematics, which carry the
kit's junction areas and estimated wire loads. The three model rows come
from the real-number model (``doc/model.rst``), whose parameters come from
block runs at the same corner. ``doc/results.rst`` holds every row at every
corner from that run.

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
corner (``clockgen_tran``: 7.1 ns at ff_cold, the least).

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

Drawn core
----------

The core (A1, A2, the SUM reset cell, the alpha array and the gain array) is
drawn by ``layout/core.tcl`` from the kit's Magic device generators and is
clean in the kit's DRC deck and in LVS (``signoff run
signoff/hazel_core.toml``). It measures 431 um by 127 um, 54,717 um2.

.. figure:: core_layout.png

   The core, west to east: gain array, SUM reset (under A1's west end), A1,
   A2 and alpha array (``make doc/core_layout.png`` from the GDS).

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
end. ``layout/kit_rules.tcl`` measures LU.b (every N+ area within 20 um of a
substrate tie; 10.8 um at worst) and the wide-line spacing rules on the
core's GDS as well.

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

Bench pixel
-----------

The benches drive the column from ``pixel4t``, a 4T pixel sized for a 6.0 um
pitch; no layout is drawn. It is a bench cell, not part of the channel, and its photodiode is a
bench model: a photocurrent drawn through TX during the transfer pulse, with
the photodiode node returned to the floating diffusion's level while TX is
low, as a pinned photodiode emptied by every transfer would be.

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
     - cap_cmim 1.75 um x 1.75 um, 4.9 fF
     - holds the TX kick on the column below 50 mV

The photodiode takes the top 6.0 um x 3.4 um of the pixel, with TX at its
corner. Below it a single active strip holds FD, RST, the VPIX contact, the
follower, the select device and the COL contact, 2 um wide at M3 and M4, and
C1 lies on MIM and Metal5 above the strip.

The column is loaded by a 12 uA sink of twelve bias-bank units. After a
gain-8 step it enters its 0.125 mV band (0.1 % of the 1 V output step over
the gain) at most 0.78 us after P2 rises, at ss_hot (``settle`` bench with the
extracted core, ``col_settle_us``).

In small signal the floating diffusion is about 7.2 fF at tt: C1 4.9 fF, M3
1.5 fF (its overlap to VPIX and its bootstrapped gate-source capacitance), the
junctions and overlaps of M1 and M2 0.2 fF each, and an estimated 0.5 fF of
wire. The ``pixel_headroom`` bench takes 1 fC from the floating diffusion
after its last transfer and reads the capacitance and the conversion gain from
the step (schematic, ``pixel_headroom`` at each corner through ``signoff
sim``):

.. list-table::
   :header-rows: 1

   * - corner
     - FD capacitance
     - conversion gain at FD
     - at the column
   * - tt
     - 7.06 fF
     - 22.7 uV/e-
     - 19.1 uV/e-
   * - ss_cold
     - 7.56 fF
     - 21.2 uV/e-
     - 17.8 uV/e-
   * - ss_hot
     - 7.58 fF
     - 21.2 uV/e-
     - 17.4 uV/e-
   * - ff_cold
     - 6.55 fF
     - 24.5 uV/e-
     - 20.8 uV/e-
   * - ff_hot
     - 6.56 fF
     - 24.4 uV/e-
     - 20.4 uV/e-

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
     - -0.044 %
     - ff_hot
     - extracted core
   * - gain error, gain 8
     - within ±0.5 %
     - -0.049 %
     - ss_hot
     - extracted core
   * - gain error, 20 mismatch samples, gain 2 / gain 8
     - within ±0.5 %
     - -0.12 % / +0.15 %
     - tt
     - extracted core
   * - gain error at gain 8, core configuration (``core_gain8_error``)
     - within ±0.5 %
     - -0.049 %
     - ss_hot
     - extracted core; open, as the neighbours have no layout
   * - held output error, both ranges, mid-scale, at tt
     - 1 % of full scale
     - 0.12 %
     - tt
     - extracted core
   * - held output error, both ranges, mid-scale
     - 1 % of full scale
     - 0.14 %
     - ss_cold
     - extracted core
   * - gain-8 settling, 1 V step to 0.1 %
     - 1.5 us
     - 0.82 us
     - ss_hot
     - extracted core
   * - gain-8 settling at 125 C
     - 1.5 us (stretch)
     - 0.88 us
     - ss_cold
     - extracted core
   * - gain-8 INL, 0.5 V to 2.5 V, 17 levels, 3.0 V
     - 0.2 % of full scale
     - 0.027 %
     - ss, 105 C
     - extracted core
   * - input-referred noise, gain 8, 105 C (estimate)
     - 300 uV rms
     - 253 uV rms
     - ss_hot
     - schematic, extracted loads
   * - output shift, 3.0 V to 3.6 V, gain 8, fixed column signal
     - 5 mV
     - 1.12 mV
     - tt
     - extracted core
   * - supply current, 3.3 V, 27 C (VDD and the column current)
     - 150 uA
     - 99.8 uA
     - tt
     - extracted core
   * - output offset sigma at gain 8, 20 samples
     - 1 mV (stretch)
     - 0.28 mV
     - tt
     - extracted core
   * - phase margin, A1 / A2 in their reset loops
     - 45 deg
     - 80 / 88 deg
     - ff_hot
     - schematic, extracted loads
   * - phase margin, composite at gain 8 / gain 2
     - 45 deg
     - 62 / 55 deg
     - ff_hot
     - schematic, extracted loads
   * - closed-loop peaking, gain 8 / gain 2
     - 1 dB
     - 0.07 / 0.26 dB
     - ff_hot
     - schematic, extracted loads
   * - overshoot of a small baseline step, gain 8 / gain 2
     - 12 %
     - 0.015 / 0.0098 %
     - ff_cold
     - extracted core
   * - column difference at the gain-2 full scale, sink saturated
     - 0.6 V, 50 mV above saturation
     - 0.625 V, 376 mV
     - ss_cold
     - extracted core
   * - pin changes at the window's limits
     - 1 % of full scale
     - 0.14 %
     - ss_hot
     - extracted core
   * - 1 + alpha at the stated codes, gain 8 / gain 2
     - within 5 % of 5 / 3
     - 5.03 to 5.16 / 3.02 to 3.12
     - every corner
     - extracted core
   * - parasitic on the divider node X, worst code
     - 30 fF
     - 146 fF, out of reach
     - ff_hot
     - extracted core
   * - model against transistors, gain-8 gain
     - 0.3 %
     - 0.074 %
     - ff_cold
     - model; transistor run with the core extracted
   * - 256-step ramp INL, gain 8 / gain 2
     - 0.2 % of full scale
     - 0.00076 % / 0.00048 %
     - ss_cold
     - model
   * - area of the drawn core
     -
     - 54,717 um2 (431 um by 127 um)
     -
     - drawn core

.. figure:: closed_loop.png

   Closed-loop response from the column to OUT at tt, both ranges with their
   stated codes (``stab`` bench, leaf schematics with the extracted core's
   loads).

.. figure:: settling.png

   Gain-8 output steps at tt after a 0.5 V and a 2.5 V previous sample, with
   the real pixel and transfer pulse (``settle`` bench, core extracted).

.. figure:: ramp_inl.png

   Deviation of the held output from its best-fit line over a 256-step ramp
   in each range at tt (real-number model, ``model`` bench, parameters from
   the block runs at tt).

.. figure:: supply_shift.png

   Gain-8 held output against VDD at tt, as a shift from its value at 3.0 V,
   for a fixed column signal and as run (``make supply-sweep``, the
   ``supply`` bench with the core extracted, ``doc/supply_sweep.txt``).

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
benches; channel with the core extracted, noise on the probed copy).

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
     - 0.001 % high
     - ss_hot
   * - ADC gate injection, signal part
     - 0.08 % high
     - 0.004 % high
     - ff_cold
   * - capacitor ratio, wiring on SUM and the rest
     - 0.05 % low
     - 0.044 % high
     - ff_cold
   * - mismatch, worst of 20 samples
     - 0.25 % (3 sigma)
     - 0.15 %
     - tt
   * - total, worst corner and worst sample
     - 0.45 %
     - 0.038 % and 0.15 %
     - ff_cold, tt

.. list-table:: Gain-8 settling of a 1 V step
   :header-rows: 1

   * - term
     - plan
     - measured
     - where
   * - column settled to 0.125 mV (0.1 % of the output step over 8)
     - 0.32 us with the transfer pulse
     - 0.79 us
     - ss_hot
   * - output settled to 1 mV
     - 1.2 us
     - 0.83 us
     - ss_hot
   * - lowest OUT during the transfer pulse (the TX kick)
     - above the output floor
     - 0.34 V
     - ff_cold

The output follows the column, so the column's own settling sets the
output's: the loop adds 0.04 us at ss_hot.

.. list-table:: Input-referred noise at gain 8, 105 C (estimate)
   :header-rows: 1

   * - term
     - plan
     - measured at ss_hot
   * - SUM in reset, frozen at the sampling edge (kT/C on SUM included)
     - 150 uV
     - 149 uV
   * - column in reset (pixel, column load, transfer gate)
     - 160 uV
     - 158 uV
   * - CFB in reset
     - 15 uV
     - 13 uV
   * - amplify phase, held on the ADC capacitor (A1, A2, ADC kT/C)
     - 130 uV
     - 127 uV
   * - total, added as uncorrelated
     - 255 uV
     - 252 uV

The column term is set by the pixel that fits a 6 um pitch: its small source
follower's 1/f noise is integrated from 1 kHz, which correlated double
sampling would partly cancel in a real readout. At the pixel's conversion
gain at the column (17 to 21 uV per electron) the total is 11 to 15
electrons.

.. list-table:: Output shift between 3.0 V and 3.6 V at gain 8
   :header-rows: 1

   * - term
     - plan
     - measured
     - where
   * - held output moved, as run
     - 2 mV
     - 1.04 mV
     - ss_hot
   * - for a fixed column signal (the row's figure)
     - 2 mV
     - 1.12 mV
     - tt

The SUM reset's charge no longer follows VDD (its gate level and its falling
edge are set by a bias unit and two diodes), so what remains of the shift is
mostly the column difference moving by 0.1 % with the sink's bias.

Real-number model
-----------------

The SystemVerilog model of the channel (``doc/model.rst``) takes w1, w2, the
op-amps' DC gains and slew rates, the gain array's capacitances, the SUM
reset's charge, the divider's ratio and the ADC gate's hold step from block
runs at each corner. At every corner it agrees with a transistor run of the
gain bench (core extracted) on gain-8 gain to within 0.030 % to 0.072 %. Its
256-step ramps depart from their best-fit lines by at most 0.00078 % of full
scale at gain 8 and 0.00050 % at gain 2. That is the bow left by A1's and
A2's gain against output level and by the ADC gate's hold step. The
transistors' 17-level INL is 0.004 % to 0.023 %, and at tt, 105 C and
3.0 V it is made of steps of up to 0.2 mV between neighbouring levels
rather than of a bow. The model carries no term for those steps.
