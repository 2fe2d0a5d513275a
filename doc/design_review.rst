Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. They worked cases by hand from the kit's model
files and ran no simulation. A second review of the plan and the
specification found four more cases (R2-1 to R2-4), also without simulation.
The first cut was then read as a review of its own (RV-1 to RV-5), from its
netlists, benches and the waveforms of its sign-off runs with a few extra
runs of single cells, and the plan for the drawn core was read against the
landed project and the sign-off command's help (RV-6 to RV-9). The changes
made since (the SUM reset cell, the pixel, the drawn core, the restated alpha
codes and the benches after layout) were reviewed once more by a reviewer
who saw only the specification and the changed plan (RV-10 onwards). Each
finding is listed with the test or run that covers it, and with its state in
this release.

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
       (``benches/probed.inc``). They are 100 MOhm and 30 MOhm, not the
       planned 1 TOhm, because of R2-3 and RV-3.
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
     - ``adc_injection`` and ``adc_injection_levels`` (block benches) print
       the slope of the hold step against level at every corner. The model
       takes the hold step as a quadratic fit over 17 levels from
       ``adc_injection_levels`` at its corner, and agrees with the
       transistors on gain-8 gain to 0.072 % at worst (ff_cold).
   * - DR-4
     - Gain-8 settling came to about 1.7 us once the column slew, A1 slew,
       the previous-sample kick and parasitics were counted.
     - medium
     - Target 1.2 us at ss_hot: 8 uA column sink, 6 uA A1 tail, w1 and w2
       about 25 % higher.
     - settle at every corner, worst of a previous sample at 0.5 V and at
       2.5 V, through the real pixel and TX pulse, with the core
       extracted; 125 C as a stretch row.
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
     - alpha_array has 34 half-units; the layout script checks each
       group's centroid, and LVS of the drawn core is clean.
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
     - DC paths of 100 MOhm (SUM) and 30 MOhm (X), and OUT and X compared
       with the clocked values as well as SUM.
     - Rows ``stab_op_outputs`` and ``stab_op_divider`` (20 mV).
   * - R2-4
     - Gain and settling rows bind the extracted core, but nothing places
       the extracted core in those benches.
     - medium
     - The core carries its layout key in the channel's configuration, so
       every channel transient bench simulates the extracted core.
     - ``gain2_error``, ``gain8_error`` and ``settling_gain8`` at every
       corner on the extracted core; ``core_gain8_error`` in the core's own
       configuration.
   * - RV-1
     - The charge that the SUM reset switch left on SUM followed VDD: the
       held output sat 5 mV to 10.5 mV high at gain 8, the supply shift was
       4.75 mV at tt and the offset sigma missed its stretch row.
     - high
     - The switch's gate high level comes from a bias unit into two diodes,
       its falling edge is starved to a fixed current, and the dummy turns
       on only after the switch is off (four attempts in the design notes).
     - ``supply_shift_gain8`` at every corner, ``offset_sigma_gain8``
       (stretch), ``switch_ron``.
   * - RV-2
     - At ss_hot the column settled with a 0.15 us tail, because the 20u/2u
       follower's gate dominated FD and dragged it after the column.
     - medium
     - A pixel whose FD is set by its own capacitor, a 2u/0.5u follower and
       a 12 uA sink (RV-5).
     - ``settling_gain8`` at every corner, with the column's own settling
       printed beside it (``col_settle_us``).
   * - RV-3
     - ``stab_op_outputs`` read 19.7 mV against 20 mV at ff_hot.
     - low
     - X's DC path is 30 MOhm and SUM's 100 MOhm; the check stays at 20 mV.
     - ``stab`` at every corner.
   * - RV-4
     - The plan's budgets for supply shift and noise were optimistic.
     - low
     - The datasheet's budget tables are restated from measured terms.
     - The datasheet's budget tables.
   * - RV-5
     - The bench pixel did not fit a pixel and converted 3.5 uV per
       electron.
     - medium
     - Four transistors in a 6 um pitch with a cap_cmim on FD, at least
       20 uV per electron.
     - ``pixel_headroom``, ``settle`` and ``noise`` at every corner; the
       datasheet's pixel section.
   * - RV-6
     - The kit's cparasitic is an ideal element to LVS, so the core's LVS
       would fail on the leaves' wire estimates.
     - high
     - ``make lvs-netlist`` writes an LVS view of each leaf without the
       estimates, and the core's LVS schematic is built from those.
     - ``hazel_core`` lvs.
   * - RV-7
     - stab and noise use a probed copy that the layout key cannot reach.
     - high
     - The probed copy's loads on SUM, OUT1, X and OUT come from the
       extracted core (``benches/probed_loads.inc``, held equal to a fresh
       extraction by the rebuilt check), the alpha array's schematic carries
       the extracted plate estimates, and a transient step runs on the
       unprobed extracted channel.
     - ``stab`` at every corner; rows ``step_overshoot_gain8`` and
       ``step_overshoot_gain2``.
   * - RV-8
     - Off groups' bottom plates land on X and take it over its 30 fF
       budget.
     - high
     - No lower metal under the array; X and the ratio per code measured on
       the extracted core. X carries 77 fF to 132 fF, so the budget cannot
       hold, and the codes are restated to 2 at gain 8 and 0 at gain 2.
     - ``core_divider`` with rows ``divider_ratio_gain8`` and
       ``divider_ratio_gain2``; ``divider_x_parasitic`` stands unmet on the
       pending list.
   * - RV-9
     - A layout fault aimed at a gain row would void the run, because SUM
       was not labelled in the top cell.
     - medium
     - SUM, OUT1 and X are labelled on metal in the core's top cell.
     - The layout fault (SUM shields shorted to the track) fails LVS by its
       net count.
   * - RV-10
     - On the extracted divider 1 + alpha is 3.24 + 0.96 code, so code 0
       gives alpha 2.24 and code 15 about 16.6, where the specification
       has the code set alpha from 1 to 16. Gain 2 would be flat at
       1 + alpha = 2.97, below the lowest reachable 3.24 (code 0 gives
       Q 0.77).
     - medium
     - Fixed. Each group is selected at its top plates, with a rest switch
       to VSS and every bottom plate at VSS, and C_alpha1 and the fixed pair
       are trimmed from the extracted core. Every code's 1 + alpha lies
       within 3.9 % of 2 + code at every corner.
     - ``core_divider`` at every corner, row ``divider_alpha_error``
       (met); ``alpha_range`` has left the pending list.
   * - RV-11
     - The TX kick on the column depends on the bench photodiode's
       capacitance, which the plan did not state: 49 mV to 53 mV at
       vpix 3.4 V, ff, -40 C with the MIM low and 5 fF on the photodiode,
       and 64 mV to 79 mV with 2 fF or less.
     - medium
     - The photodiode is a bench model and each bench states its
       capacitance beside it: 10 fF held at its level in
       ``pixel_headroom``, and 2 fF with a rest current to FD in the channel
       benches. The kick row is judged on ``pixel_headroom`` at every
       corner, the ff corners at vpix 3.4 V with the MIM 10 % low (46.3 mV
       at ff_cold). In the channel benches OUT's lowest point during the
       transfer pulse is 0.34 V at worst (ff_cold), above the output's
       floor. No row holds that figure yet.
     - Row ``pixel_tx_kick`` at every corner; ``settle`` prints
       ``out_tx_min_v`` at every corner.
   * - RV-12
     - The step rows' 12 % was described as the overshoot at 1 dB of
       peaking; it is the overshoot at about 0.65 dB (1 dB is 14.6 %). A
       slip of one code at gain 8 would pass every row.
     - medium
     - The description is corrected. A two-sided overshoot band does not
       separate the codes on the channel, because the baseline step shows
       no overshoot at codes 1 to 3 (0.02 % at code 3, 0.004 % at code 2,
       tt, extracted core). The codes are held by the datasheet and by the
       divider rows on the extracted core.
     - Rows ``step_overshoot_gain8`` and ``step_overshoot_gain2``,
       ``divider_ratio_gain8`` and ``divider_ratio_gain2``.
   * - RV-13
     - With the MIM at its high end FD is 7.74 fF, so the conversion gain
       at the column is 17.4 uV per electron, below 20 if it is referred
       to the column.
     - low
     - The conversion gain is stated at the floating diffusion, where it is
       21.2 uV per electron or more at every corner on the schematic, and
       21.7 or more on the drawn pixel with its 1.55 um MIM; the datasheet
       gives the figure at the column beside it.
     - ``pixel_headroom`` at every corner (the datasheet's pixel table).
   * - RV-14
     - Stability was shown with OUT near 0.5 V only, while A2's output
       device has the least room at 2.5 V with VDD at 3.0 V.
     - low
     - A scratch copy of ``stab`` with a 2.0 V offset in the X path holds
       OUT at 2.50 V in the operating point. At ss_hot (3.0 V) the
       composite margins are 64 deg (gain 8) and 57 deg (gain 2) with
       0 dB and 0.26 dB of peaking; at ff_cold 63 and 56 deg with 0.04 dB
       and 0.41 dB.
     - The recorded run in the design notes; ``settle`` and ``inl`` reach
       2.5 V at every corner in transient.
   * - RV-15
     - Once column_load or pixel4t is drawn, benches that probe devices
       inside them lose their vectors, because extraction renumbers the
       devices. ``gain`` and ``pixel_headroom`` read the sink's vdss and the
       follower's gm, gmb and gds that way.
     - high
     - ``gain`` and ``pixel_headroom`` carry replicas of the sink and of the
       follower with its select device, driven through ideal buffers from
       VBN, the column, FD and SEL, and read their saturation voltage and
       small-signal figures from them; at tt the sink's saturation voltage
       agrees with the old probe to six digits (design notes, Probes inside
       drawn cells). Nets that benches reach inside a drawn cell are
       labelled in its top cell: FD in the pixel, PH1, PH2, P1LATE and
       P2LATE in the clock generator, P2_LATE and P2B_LATE in the switch
       cell. Each new row in hazel_core uses a block bench on one drawn
       cell.
     - ``signoff run`` of both configurations with every block drawn, in
       ``.ci/run`` and at the release (``doc/results.rst``): the gain rows,
       ``core_gain8_error`` and the pixel rows print figures.
   * - RV-16
     - The formula's Q understates the real loop at gain 2 (A2's gate on X
       near the crossover, A1's second pole near the gain-2 crossing), so a
       code chosen by the formula alone may peak.
     - medium
     - Fixed. Each range's code is chosen from the measured closed-loop
       response at every corner, with the formula's Q stated beside the
       measured one (``doc/alpha.rst``). At code 1 gain 2 peaked by
       0.40 dB at ff_hot, so A1's nulling resistor was lengthened to 14 um
       and A2's Miller capacitor widened to 20.5 um. Gain 2 now peaks by
       0.03 dB at tt and 0.26 dB at worst (ff_hot), gain 8 by 0.07 dB.
     - ``stab`` and ``step`` at every corner at codes 3 and 1;
       ``make sweep`` re-recorded (``doc/stability_sweep.rst``, 32 states
       stable). Met.
   * - RV-17
     - Once the fixed pair and C_alpha1 absorb X's parasitic, a parasitic
       taken from the ratio alone reads about zero, and the group pole
       figure probes nets that the new array lacks.
     - low
     - Fixed. ``core_divider`` takes X's parasitic against the drawn plates
       read from the netlist's sizes. ``switch_ron`` measures each select
       switch's resistance with X at 0.5 V to 1.2 V, and each group's pole
       through it, against A2's w2 in the same run.
     - ``core_divider`` at every corner, row ``divider_x_parasitic``
       (39.5 fF to 146.0 fF, unmet, out of reach with four records);
       ``switch_ron`` at every corner, row ``select_switch_pole``.
