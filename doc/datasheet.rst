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

Figures in this datasheet are from the schematics (with the kit's junction
areas and estimated wire loads), through ``signoff run
signoff/hazel_column.toml``; the layout is not drawn yet. ``doc/results.rst``
holds every row at every corner from that run.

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
     - alpha code, alpha = 1 + code (nominal)
   * - OUT
     - analog out
     - composite output, for test
   * - SAMPLE
     - analog out
     - ADC side of the sampling switch, where the 1 pF load sits

The pixel array has its own supply vpix (3.3 V within 3 %), which is also the
high level of the pixel's RST and TX pulses. Column current flows from vpix
through the pixel's source follower into the channel's 8 uA sink.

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
     - 0011 (alpha 4)
     - 8 / 1 units of 250 fF
     - 0.25 V
     - 0.5 V to 2.5 V
   * - gain 2
     - 0
     - 0001 (alpha 2)
     - 6 / 3 units
     - 0.6 V
     - 0.5 V to 1.7 V

Each alpha gives the range a maximally flat closed-loop response; the
derivation from measured unit-gain frequencies is in ``doc/alpha.rst``. The
other codes are for test; ``doc/stability_sweep.rst`` records the margin and
peaking of all 16 codes in both ranges at tt.

Characteristics
---------------

RESULTS_SUMMARY

Noise is an estimate. ngspice has no periodic noise analysis and its devices
are silent in transient, so the ``noise`` bench integrates .noise in the
static reset configuration (for the noise frozen on SUM, the column and CFB
at the sampling edges) and in the static amplify configuration (for the noise
held on the ADC capacitor), from 1 kHz, and adds the terms as uncorrelated.
The pixel term includes the transfer gate's channel noise, which the bench
needs to hold the floating diffusion in a static state.
