Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. They worked cases by hand from the kit's model
files and ran no simulation. A second review of the plan and the
specification found four more cases (R2-1 to R2-4), also without simulation.
Each finding is listed with the test or run that covers it, and with its
state in this release.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and state
   * - DR-1
     - In the amplify state SUM and X see only capacitors and off switches,
       so an AC or noise operating point may put them anywhere and rail
       both op-amps. Margins and noise would then be read off a saturated
       amplifier.
     - high
     - Bench-only noiseless DC paths from OUT1 to SUM and from OUT to X
       (``benches/probed.inc``). They are 1 GOhm, not the planned 1 TOhm,
       because of R2-3.
     - stab and noise print SUM minus VOB from the operating point against
       the clocked amplify phase (rows ``stab_op_sum`` and
       ``noise_op_sum``, 2 mV); stab also prints the overshoot of a small
       transient step beside the peaking.
   * - DR-2
     - Gain-error contributions summed past 0.5 %, and a 20-sample run at
       0.30 % systematic error fails one sample in seven.
     - high
     - Budget of 0.45 % with A1(0) of 72 dB or more, 0.02 % residue,
       0.12 fF or less onto SUM, 0.08 % ADC gate injection.
     - gain prints the finite-loop-gain, residue and injection terms apart
       beside ``g2_err_pct`` and ``g8_err_pct``. The 20-sample rows run in
       sign-off.
   * - DR-3
     - The ADC gate's channel charges grow with the output level and add, so
       a constant injection step in the model loses agreement.
     - medium
     - Minimum gate with half-size dummies on SAMPLE; injection against
       level in the model.
     - Not covered yet: the model is not built. ``adc_injection`` (block
       bench) prints the slope of the hold step against level.
   * - DR-4
     - Gain-8 settling came to about 1.7 us once the column slew, A1 slew,
       the previous-sample kick and parasitics were counted.
     - medium
     - Target 1.2 us at ss_hot: 8 uA column sink, 6 uA A1 tail, w1 and w2
       about 25 % higher.
     - settle at every corner, worst of a previous sample at 0.5 V and at
       2.5 V, through the real pixel and TX pulse; 125 C as a stretch row.
       The extracted-core run is not built yet.
   * - DR-5
     - A plain Miller A1 in its reset loop has about 33 degrees of margin,
       and at gain 2 the two-pole alpha formula breaks near w1.
     - high
     - Nulling resistor in both op-amps, A1's second pole above 4 w1 with
       its reset load, alpha restated from measured responses.
     - stab at every corner (``a1_pm_deg``, ``g2_pm_deg``,
       ``g2_peak_db``); ``make sweep`` runs all 32 states at tt and records
       them in ``doc/stability_sweep.rst``.
   * - DR-6
     - With vpix following a 3.0 V supply, the column resets near 0.6 V at
       ss_cold and the gain-2 full scale has no room for the sink.
     - high
     - Regulated vpix independent of VDD; wide, long SF and RST; plain
       long sink with 0.12 V overdrive or less.
     - ``pixel_headroom`` sweeps the pixel and load over the gain-2 full
       scale with the real RST edge and prints the sink's margin above
       saturation.
   * - DR-7
     - The TX edge lifts the floating diffusion, drives OUT below its rail
       before the transfer and costs about 0.3 us of slewing.
     - medium
     - Pixel sized for a column kick below 50 mV; real pixel and TX pulse
       in the settle bench.
     - settle prints the lowest OUT during TX (``out_tx_min_v``);
       ``pixel_headroom`` prints the column kick.
   * - DR-8
     - With vpix tracking VDD the supply row would measure the pixel's
       shift, about 30 mV, not the channel's.
     - medium
     - vpix is a corner parameter of its own; the supply bench steps VDD
       alone.
     - supply prints both column differences and their match beside
       ``shift8_mv``.
   * - DR-9
     - Codes far from the stated ones ring, and a G8 change after P1E falls
       corrupts that cycle.
     - medium
     - Pins change only inside a window at the MCLK pin (R2-2).
     - ``make sweep`` (all 32 states, recorded); the ``pins`` bench changes
       G8 during P2 in one cycle and judges the next (row
       ``pin_change_window``, 1 % of full scale).
   * - DR-10
     - 17 divider units include three single units, so the divider cannot
       be common-centroid.
     - low
     - 34 half-units, every group a point-symmetric pair.
     - alpha_array has 34 half-units; the layout's centroid check and LVS
       are not built yet.
   * - DR-11
     - The noise budget left out A2 and the ADC capacitor's kT/C.
     - low
     - Budget updated with every term.
     - noise prints each term beside ``noise8_uv`` and is an estimate.
   * - R2-1
     - No transistor bench proves the 0.6 V column full scale at gain 2; a
       clipped column still reads as gain 2 because the gain divides by the
       measured difference.
     - high
     - The gain bench's upper gain-2 level is the full scale at every
       corner.
     - Row ``column_fullscale_gain2`` (at least 0.6 V at the sampling
       edges); ``pixel_headroom`` for the sink's saturation.
   * - R2-2
     - A gain change allowed late in P1E dips the column just before it is
       sampled, and P1E is not a pin, so a user cannot keep the rule.
     - medium
     - The window is defined at the MCLK pin: from 50 ns after its rising
       edge to 600 ns before its falling edge.
     - The ``pins`` bench changes G8 and the alpha pins at both limits in
       both directions, at every corner (row ``pin_change_window``).
   * - R2-3
     - With 1 TOhm DC paths, picoamps of switch leakage at ff_hot move OUT
       by volts while SUM still matches, so the operating-point check passes
       on a wrongly biased A2.
     - medium
     - DC paths of 1 GOhm, and OUT and X compared with the clocked values
       as well as SUM.
     - Rows ``stab_op_outputs`` and ``stab_op_divider`` (20 mV).
   * - R2-4
     - Gain and settling rows bind the extracted core, but nothing places
       the extracted core in those benches.
     - medium
     - The gain and settle benches will run the whole channel with the
       extracted core in place of its schematic, under the same limits.
     - Not built yet: the core's layout and its configuration are on the
       pending list.
