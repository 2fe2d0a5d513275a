Results
=======

This file is written by ``doc/results.tcl`` from the values of the
sign-off run named below; it is not edited by hand. The last column
says what the row's bench simulates: the channel with the drawn core
extracted and its neighbours (pixel, load, bias bank, clock generator,
CDS switches) from their schematics, the probed copy of the core built
from the leaf schematics with the extracted core's loads, or schematics
alone. The model rows come from the real-number model, whose
parameters come from block runs at the same corner (doc/model.rst).

Run: .ci/run on a clean clone with an empty HOME, signoff run on both configurations, 2026-12-25.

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
     - 0.1162
     -
     -
     -
     -
     -
     - core extracted, neighbours schematic
   * - function_corners
     - % of full scale
     - 0.1162
     - 0.1414
     - 0.1359
     - 0.1389
     - 0.1184
     -
     - core extracted, neighbours schematic
   * - gain2_error
     - %
     - -0.02768
     - -0.03273
     - -0.03846
     - -0.03673
     - -0.04398
     -
     - core extracted, neighbours schematic
   * - gain8_error
     - %
     - 0.0297
     - -0.00891
     - -0.04935
     - 0.0412
     - -0.009645
     -
     - core extracted, neighbours schematic
   * - gain2_error_mismatch
     - %
     -
     -
     -
     -
     -
     - -0.115 to 0.07918 (20)
     - core extracted, neighbours schematic
   * - gain8_error_mismatch
     - %
     -
     -
     -
     -
     -
     - -0.1211 to 0.15 (20)
     - core extracted, neighbours schematic
   * - settling_gain8
     - us
     - 0.6138
     - 0.5691
     - 0.815
     - 0.472
     - 0.6834
     -
     - core extracted, neighbours schematic
   * - inl_gain8
     - % of full scale
     - 0.00838 (temp=-40 vdd=3.0), 0.009341 (temp=105 vdd=3.0)
     - 0.007846 (temp=-40 vdd=3.0), 0.02693 (temp=105 vdd=3.0)
     -
     - 0.008738 (temp=-40 vdd=3.0), 0.008106 (temp=105 vdd=3.0)
     -
     -
     - core extracted, neighbours schematic
   * - noise_gain8
     - uV rms
     - 240.3 (temp=105)
     -
     - 252.8 (temp=105)
     -
     - 237.6 (temp=105)
     -
     - leaf schematics, extracted loads
   * - supply_shift_gain8
     - mV
     - 1.116
     - 0.721
     - 0.799
     - 0.446
     - 0.427
     -
     - core extracted, neighbours schematic
   * - supply_current
     - uA
     - 99.83
     -
     -
     -
     -
     -
     - core extracted, neighbours schematic
   * - a1_phase_margin
     - deg
     - 85.23
     - 90.74
     - 84.46
     - 84.99
     - 80.34
     -
     - leaf schematics, extracted loads
   * - a2_phase_margin
     - deg
     - 94.94
     - 102.4
     - 93.63
     - 94.83
     - 87.98
     -
     - leaf schematics, extracted loads
   * - gain8_phase_margin
     - deg
     - 65.81
     - 70.25
     - 65.74
     - 65.37
     - 62.25
     -
     - leaf schematics, extracted loads
   * - gain2_phase_margin
     - deg
     - 60.97
     - 67.25
     - 60.88
     - 60.2
     - 55.48
     -
     - leaf schematics, extracted loads
   * - gain8_peaking
     - dB
     - 0
     - 0
     - 0
     - 0.009446
     - 0.07013
     -
     - leaf schematics, extracted loads
   * - gain2_peaking
     - dB
     - 0.03146
     - 0
     - 0.02728
     - 0.05816
     - 0.2576
     -
     - leaf schematics, extracted loads
   * - model_gain8_agreement
     - %
     - 0.06976
     - 0.03287
     - 0.001545
     - 0.07444
     - 0.03446
     -
     - model, from block runs at the corner
   * - model_ramp_inl_gain8
     - % of full scale
     - 0.0005261
     - 0.0007598
     - 0.0003167
     - 0.0006102
     - 0.0001322
     -
     - model, from block runs at the corner
   * - model_ramp_inl_gain2
     - % of full scale
     - 0.0003398
     - 0.0004766
     - 0.000219
     - 0.0003898
     - 0.0001151
     -
     - model, from block runs at the corner
   * - offset_sigma_gain8
     - mV
     - 0.2799 (sigma of 20 samples)
     -
     -
     -
     -
     -
     - core extracted, neighbours schematic
   * - settling_gain8_125c
     - us
     - 0.7995 (temp=125)
     - 0.875 (temp=125)
     - 0.875 (temp=125)
     - 0.7284 (temp=125)
     - 0.7284 (temp=125)
     -
     - core extracted, neighbours schematic
   * - step_overshoot_gain8
     - %
     - 0.004394
     - 0.007693
     - 0
     - 0.01529
     - 0
     -
     - core extracted, neighbours schematic
   * - step_overshoot_gain2
     - %
     - 0.00656
     - 0.006571
     - 0.003272
     - 0.009804
     - 0.003249
     -
     - core extracted, neighbours schematic
   * - pin_change_window
     - % of full scale
     - 0.1162
     - 0.1404
     - 0.1364
     - 0.1389
     - 0.1184
     -
     - core extracted, neighbours schematic
   * - column_fullscale_gain2
     - V
     - 0.6278
     - 0.6251
     - 0.6269
     - 0.6254
     - 0.6275
     -
     - core extracted, neighbours schematic
   * - stab_op_sum
     - mV
     - 0.01116
     - 0.008532
     - 0.008414
     - 0.01602
     - 0.0003603
     -
     - leaf schematics, extracted loads
   * - stab_op_outputs
     - mV
     - 3.318
     - 3.679
     - 2.871
     - 4.685
     - 3.962
     -
     - leaf schematics, extracted loads
   * - stab_op_divider
     - mV
     - 1.44
     - 0.6776
     - 0.02419
     - 3.711
     - 2.828
     -
     - leaf schematics, extracted loads
   * - noise_op_sum
     - mV
     - 0.008944 (temp=105)
     -
     - 0.008414 (temp=105)
     -
     - 0.0003603 (temp=105)
     -
     - leaf schematics, extracted loads
   * - column_sink_saturated_gain2
     - mV
     - 582.6
     - 376.2
     - 417.2
     - 767.6
     - 807.9
     -
     - core extracted, neighbours schematic
   * - pixel_column_swing
     - V
     - 0.8547
     - 0.8437
     - 0.8315
     - 0.8761
     - 0.8617
     -
     - schematic
   * - pixel_sink_margin
     - mV
     - 370.9
     - 169.1
     - 231.7
     - 528.4
     - 592.6
     -
     - schematic
   * - pixel_tx_kick
     - mV
     - 40.14
     - 36.54
     - 33.19
     - 46.3
     - 43.26
     -
     - schematic
   * - pixel_conversion_gain
     - uV per electron
     - 22.69
     - 21.19
     - 21.15
     - 24.46
     - 24.41
     -
     - schematic
   * - bias_pmos_unit
     - uA
     - 1.001
     - 1
     - 1.001
     - 1.001
     - 1.002
     -
     - schematic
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
     - 9.4
     - 11.43
     - 12.28
     - 7.12
     - 7.68
     -
     - schematic
   * - clock_gap_p1_p2
     - ns
     - 10.06
     - 12.24
     - 13.29
     - 7.55
     - 8.239
     -
     - schematic
   * - clock_gap_p2_p1e
     - ns
     - 10.12
     - 12.3
     - 13.37
     - 7.6
     - 8.3
     -
     - schematic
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
     - core extracted, neighbours schematic
   * - divider_alpha_error
     - %
     - 2.211
     - 3.739
     - 3.583
     - 3.771
     - 3.888
     -
     - core extracted, neighbours schematic
   * - select_switch_pole
     - 
     - 19.91
     - 15.87
     - 12.98
     - 27.9
     - 23.66
     -
     - schematic
   * - adc_injection_slope
     - mV/V
     - 0.0447
     - 0.0393
     - 0.0209
     - 0.0667
     - 0.04465
     -
     - schematic
   * - divider_ratio_gain8
     - 
     - 5.091
     - 5.032
     - 5.035
     - 5.16
     - 5.163
     -
     - core extracted, neighbours schematic
   * - divider_ratio_gain2
     - 
     - 3.06
     - 3.015
     - 3.018
     - 3.113
     - 3.117
     -
     - core extracted, neighbours schematic
   * - adc_injection_slope_levels
     - mV/V
     - 0.04473
     - 0.04118
     - 0.02117
     - 0.07171
     - 0.04297
     -
     - schematic
   * - core_gain8_error
     - %
     - 0.0297
     -
     - -0.04935
     - 0.0412
     -
     -
     - core extracted, neighbours schematic

Verdicts
--------

A run with the release bars allows nothing to stand open, so a row on
the pending list fails it. The same row leaves an ordinary run at
SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - configuration
     - release bars
     - verdict
     - items not passed
     - other figures
   * - hazel_column
     - no
     - SIGNOFF OPEN
     - spec: divider_x_parasitic (fail)
     - none
   * - hazel_core
     - no
     - SIGNOFF OPEN
     - spec: core_gain8_error (fail)
     - core.area_um2 = 54717.5, core.wiring_fF = 724.057
