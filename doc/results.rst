Results
=======

This file is written by ``doc/results.tcl`` from the values of the
sign-off run named below; it is not edited by hand. The last column
says what the row's bench simulates: the channel with every drawn
block extracted (core, pixel, column load, bias bank, clock generator,
CDS switch cell), the probed copy of the core built from the leaf
schematics with the extracted core's loads beside the other blocks
extracted, a block bench with its drawn blocks extracted, or schematics
alone. The model rows come from the real-number model, whose parameters
come from block runs at the same corner (doc/model.rst).

Run: signoff run --release on both configurations, in a clean clone after .ci/run passed, 2026-12-25.

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - samples (least to greatest)
     - netlist
   * - function_typical
     - % of full scale
     - 0.1804
     -
     -
     -
     -
     -
     - every block extracted
   * - function_corners
     - % of full scale
     - 0.1804
     - 0.1704
     - 0.1202
     - 0.05615
     - 0.1764
     -
     - every block extracted
   * - gain2_error
     - %
     - -0.02389
     - -0.01892
     - -0.0265
     - -0.05753
     - -0.01425
     -
     - every block extracted
   * - gain8_error
     - %
     - 0.0526
     - 0.04365
     - 0.03709
     - -0.03654
     - -0.1056
     -
     - every block extracted
   * - gain2_error_mismatch
     - %
     -
     -
     -
     -
     -
     - -0.1227 to 0.04669 (20)
     - every block extracted
   * - gain8_error_mismatch
     - %
     -
     -
     -
     -
     -
     - -0.1688 to 0.1412 (20)
     - every block extracted
   * - settling_gain8
     - us
     - 0.59
     - 0.5468
     - 0.7866
     - 0.449
     - 0.6462
     -
     - every block extracted
   * - inl_gain8
     - % of full scale
     - 0.01279 (temp=-40 vdd=3.0), 0.01096 (temp=105 vdd=3.0)
     - 0.01186 (temp=-40 vdd=3.0), 0.01373 (temp=105 vdd=3.0)
     -
     - 0.01127 (temp=-40 vdd=3.0), 0.006536 (temp=105 vdd=3.0)
     -
     -
     - every block extracted
   * - noise_gain8
     - uV rms
     - 239.7 (temp=105)
     -
     - 252.4 (temp=105)
     -
     - 237 (temp=105)
     -
     - probed core from leaf schematics with extracted loads, other blocks extracted
   * - supply_shift_gain8
     - mV
     - 2.061
     - 0.6058
     - 0.749
     - 1.946
     - 0.539
     -
     - every block extracted
   * - supply_current
     - uA
     - 100.2
     -
     -
     -
     -
     -
     - every block extracted
   * - a1_phase_margin
     - deg
     - 85.22
     - 90.72
     - 84.45
     - 84.98
     - 80.32
     -
     - probed core from leaf schematics with extracted loads, other blocks extracted
   * - a2_phase_margin
     - deg
     - 94.73
     - 102.1
     - 93.45
     - 94.59
     - 87.77
     -
     - probed core from leaf schematics with extracted loads, other blocks extracted
   * - gain8_phase_margin
     - deg
     - 65.73
     - 70.16
     - 65.66
     - 65.3
     - 62.16
     -
     - probed core from leaf schematics with extracted loads, other blocks extracted
   * - gain2_phase_margin
     - deg
     - 60.82
     - 67.1
     - 60.76
     - 60.04
     - 55.33
     -
     - probed core from leaf schematics with extracted loads, other blocks extracted
   * - gain8_peaking
     - dB
     - 0
     - 0
     - 0
     - 0.009883
     - 0.07077
     -
     - probed core from leaf schematics with extracted loads, other blocks extracted
   * - gain2_peaking
     - dB
     - 0.03187
     - 0
     - 0.02776
     - 0.05864
     - 0.2593
     -
     - probed core from leaf schematics with extracted loads, other blocks extracted
   * - model_gain8_agreement
     - %
     - 0.08963
     - 0.0809
     - 0.07879
     - 0.002963
     - 0.03214
     -
     - model, from block runs at the corner
   * - model_ramp_inl_gain8
     - % of full scale
     - 0.0006519
     - 0.001234
     - 0.0005626
     - 0.0007764
     - 0.0001268
     -
     - model, from block runs at the corner
   * - model_ramp_inl_gain2
     - % of full scale
     - 0.0004154
     - 0.0007612
     - 0.0003667
     - 0.0004895
     - 0.0001117
     -
     - model, from block runs at the corner
   * - offset_sigma_gain8
     - mV
     - 0.5936 (sigma of 20 samples)
     -
     -
     -
     -
     -
     - every block extracted
   * - settling_gain8_125c
     - us
     - 0.766 (temp=125)
     - 0.841 (temp=125)
     - 0.841 (temp=125)
     - 0.6914 (temp=125)
     - 0.6914 (temp=125)
     -
     - every block extracted
   * - step_overshoot_gain8
     - %
     - 0.009891
     - 0.007697
     - 0
     - 0.01638
     - 0
     -
     - every block extracted
   * - step_overshoot_gain2
     - %
     - 0.01312
     - 0.006571
     - 0
     - 0.009803
     - 0
     -
     - every block extracted
   * - pin_change_window
     - % of full scale
     - 0.1804
     - 0.1715
     - 0.1207
     - 0.05683
     - 0.1764
     -
     - every block extracted
   * - column_fullscale_gain2
     - V
     - 0.6221
     - 0.6191
     - 0.6207
     - 0.6227
     - 0.6234
     -
     - every block extracted
   * - stab_op_sum
     - mV
     - 0.008862
     - 0.006532
     - 0.006614
     - 0.01282
     - 0.00386
     -
     - probed core from leaf schematics with extracted loads, other blocks extracted
   * - stab_op_outputs
     - mV
     - 3.317
     - 3.451
     - 2.919
     - 4.38
     - 4.027
     -
     - probed core from leaf schematics with extracted loads, other blocks extracted
   * - stab_op_divider
     - mV
     - 0.4992
     - 0.03193
     - 0.5759
     - 2.383
     - 1.752
     -
     - probed core from leaf schematics with extracted loads, other blocks extracted
   * - noise_op_sum
     - mV
     - 0.006344 (temp=105)
     -
     - 0.006614 (temp=105)
     -
     - 0.00386 (temp=105)
     -
     - probed core from leaf schematics with extracted loads, other blocks extracted
   * - column_sink_saturated_gain2
     - mV
     - 535.9
     - 333.6
     - 376
     - 713.3
     - 755.8
     -
     - every block extracted
   * - pixel_column_swing
     - V
     - 0.8412
     - 0.8319
     - 0.8197
     - 0.8591
     - 0.8473
     -
     - block bench, drawn blocks extracted
   * - pixel_sink_margin
     - mV
     - 331.3
     - 131.6
     - 195.3
     - 487.7
     - 550
     -
     - block bench, drawn blocks extracted
   * - pixel_tx_kick
     - mV
     - 24.9
     - 24.67
     - 18.63
     - 30.69
     - 24.13
     -
     - block bench, drawn blocks extracted
   * - pixel_conversion_gain
     - uV per electron
     - 22.87
     - 21.76
     - 21.71
     - 24.13
     - 24.08
     -
     - block bench, drawn blocks extracted
   * - bias_pmos_unit
     - uA
     - 1.001
     - 1
     - 1.001
     - 1.001
     - 1.002
     -
     - block bench, drawn blocks extracted
   * - a1_dc_gain
     - dB
     - 82.17
     - 83.06
     - 80.25
     - 82.82
     - 79.66
     -
     - schematic
   * - a1_reset_margin_block
     - deg
     - 78.43
     - 84.05
     - 80.4
     - 74.95
     - 73.42
     -
     - schematic
   * - a2_dc_gain
     - dB
     - 70.12
     - 71.01
     - 68.22
     - 70.79
     - 68.14
     -
     - schematic
   * - a2_margin_loaded
     - deg
     - 82.25
     - 90
     - 83.33
     - 79.44
     - 74.3
     -
     - schematic
   * - a2_slew
     - V/us
     - 13.54
     - 12.47
     - 12.42
     - 14.83
     - 14.6
     -
     - schematic
   * - clock_gap_p1e_p1
     - ns
     - 11.39
     - 13.68
     - 15.07
     - 8.54
     - 9.47
     -
     - block bench, drawn blocks extracted
   * - clock_gap_p1_p2
     - ns
     - 13.73
     - 16.4
     - 18.59
     - 10.1
     - 11.55
     -
     - block bench, drawn blocks extracted
   * - clock_gap_p2_p1e
     - ns
     - 13.58
     - 16.22
     - 18.36
     - 10.02
     - 11.43
     -
     - block bench, drawn blocks extracted
   * - reset_switch_resistance
     - Ohm
     - 1446
     - 935.8
     - 1863
     - 1106
     - 2230
     -
     - schematic
   * - feedback_switch_resistance
     - Ohm
     - 475.7
     - 644
     - 762.8
     - 302.6
     - 396.9
     -
     - schematic
   * - divider_x_parasitic
     - fF
     - 145
     - 144.3
     - 144.7
     - 145.5
     - 146
     -
     - every block extracted
   * - divider_alpha_error
     - %
     - 2.211
     - 3.739
     - 3.583
     - 3.771
     - 3.888
     -
     - every block extracted
   * - select_switch_pole
     - 
     - 19.92
     - 15.87
     - 12.98
     - 27.91
     - 23.67
     -
     - schematic
   * - adc_injection_slope
     - mV/V
     - 0.0658
     - 0.05845
     - 0.0339
     - 0.1087
     - 0.06875
     -
     - block bench, drawn blocks extracted
   * - divider_ratio_gain8
     - 
     - 5.091
     - 5.032
     - 5.035
     - 5.16
     - 5.163
     -
     - every block extracted
   * - divider_ratio_gain2
     - 
     - 3.06
     - 3.015
     - 3.018
     - 3.113
     - 3.117
     -
     - every block extracted
   * - adc_injection_slope_levels
     - mV/V
     - 0.06786
     - 0.06246
     - 0.03546
     - 0.1068
     - 0.06585
     -
     - block bench, drawn blocks extracted
   * - core_gain8_error
     - %
     - 0.0526
     -
     - 0.03709
     - -0.03654
     -
     -
     - every block extracted
   * - pixel_fd_conversion_gain
     - uV per electron
     - 22.87
     -
     - 21.72
     - 24.14
     -
     -
     - block bench, drawn blocks extracted
   * - sink_current_error
     - %
     - 2.818
     -
     - 2.348
     - 3.436
     -
     -
     - block bench, drawn blocks extracted
   * - bank_pmos_unit
     - uA
     - 1.001
     -
     - 1.001
     - 1.001
     -
     -
     - block bench, drawn blocks extracted
   * - clockgen_gap
     - ns
     - 11.39
     -
     - 15.07
     - 8.54
     -
     -
     - block bench, drawn blocks extracted
   * - adc_hold_slope
     - mV/V
     - 0.06655
     -
     - 0.0353
     - 0.1093
     -
     -
     - block bench, drawn blocks extracted
   * - adc_hold_feedthrough
     - mV/V
     - 0.0698
     -
     - 0.0646
     - 0.0775
     -
     -
     - block bench, drawn blocks extracted

Verdicts
--------

A run with the release bars allows nothing to stand open but a row that
carries out_of_reach with its records. Such a row leaves the run at
SIGNOFF OPEN with exit status 0, as signoff's help says, and is named
below as not passed.

.. list-table::
   :header-rows: 1

   * - configuration
     - release bars
     - verdict
     - items not passed
     - other figures
   * - hazel_column
     - yes
     - SIGNOFF OPEN
     - spec: divider_x_parasitic (fail)
     - none
   * - hazel_core
     - yes
     - SIGNOFF PASS
     - none
     - column_load.area_um2 = 527.385, pixel4t.area_um2 = 36, cds_switch.area_um2 = 652.541, biasbank.area_um2 = 2672.36, clockgen.area_um2 = 2399, core.area_um2 = 54717.5, column_load.wiring_fF = 58.5981, pixel4t.wiring_fF = 3.38883, cds_switch.wiring_fF = 92.6196, biasbank.wiring_fF = 165.208, clockgen.wiring_fF = 230.408, core.wiring_fF = 724.057
