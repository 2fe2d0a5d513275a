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

Run: signoff run --release on both configurations, 2026-12-25.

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
     - 0.08675
     -
     -
     -
     -
     -
     - core extracted, neighbours schematic
   * - function_corners
     - % of full scale
     - 0.08675
     - 0.1224
     - 0.0845
     - 0.1105
     - 0.0909
     -
     - core extracted, neighbours schematic
   * - gain2_error
     - %
     - -0.02865
     - -0.0328
     - -0.02755
     - -0.02936
     - -0.04618
     -
     - core extracted, neighbours schematic
   * - gain8_error
     - %
     - 0.02598
     - -0.00658
     - -0.01783
     - 0.03843
     - -0.01066
     -
     - core extracted, neighbours schematic
   * - gain2_error_mismatch
     - %
     -
     -
     -
     -
     -
     - -0.1133 to 0.08979 (20)
     - core extracted, neighbours schematic
   * - gain8_error_mismatch
     - %
     -
     -
     -
     -
     -
     - -0.1315 to 0.1468 (20)
     - core extracted, neighbours schematic
   * - settling_gain8
     - us
     - 0.6236
     - 0.5758
     - 0.8273
     - 0.4787
     - 0.6817
     -
     - core extracted, neighbours schematic
   * - inl_gain8
     - % of full scale
     - 0.008565 (temp=-40 vdd=3.0), 0.007836 (temp=105 vdd=3.0)
     - 0.008911 (temp=-40 vdd=3.0), 0.02278 (temp=105 vdd=3.0)
     -
     - 0.00496 (temp=-40 vdd=3.0), 0.004361 (temp=105 vdd=3.0)
     -
     -
     - core extracted, neighbours schematic
   * - noise_gain8
     - uV rms
     - 239.3 (temp=105)
     -
     - 251.9 (temp=105)
     -
     - 236.8 (temp=105)
     -
     - leaf schematics, extracted loads
   * - supply_shift_gain8
     - mV
     - 1.094
     - 0.709
     - 0.265
     - 0.469
     - 0.433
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
     - 79.86
     - 83.82
     - 79.66
     - 79.2
     - 76.34
     -
     - leaf schematics, extracted loads
   * - a2_phase_margin
     - deg
     - 93.26
     - 100.5
     - 92.1
     - 92.93
     - 86.38
     -
     - leaf schematics, extracted loads
   * - gain8_phase_margin
     - deg
     - 63.83
     - 67.61
     - 63.95
     - 63.29
     - 60.88
     -
     - leaf schematics, extracted loads
   * - gain2_phase_margin
     - deg
     - 56.21
     - 61.92
     - 56.4
     - 55.25
     - 51.34
     -
     - leaf schematics, extracted loads
   * - gain8_peaking
     - dB
     - 0.01278
     - 0
     - 0
     - 0.04226
     - 0.07501
     -
     - leaf schematics, extracted loads
   * - gain2_peaking
     - dB
     - 0.2995
     - 0.05966
     - 0.2531
     - 0.4032
     - 0.6668
     -
     - leaf schematics, extracted loads
   * - model_gain8_agreement
     - %
     - 0.06593
     - 0.03511
     - 0.0298
     - 0.07155
     - 0.03322
     -
     - model, from block runs at the corner
   * - model_ramp_inl_gain8
     - % of full scale
     - 0.0005463
     - 0.0007808
     - 0.0003359
     - 0.0006372
     - 0.0001693
     -
     - model, from block runs at the corner
   * - model_ramp_inl_gain2
     - % of full scale
     - 0.0003628
     - 0.0004966
     - 0.0002423
     - 0.0004184
     - 0.000156
     -
     - model, from block runs at the corner
   * - offset_sigma_gain8
     - mV
     -
     -
     -
     -
     -
     -
     - core extracted, neighbours schematic
   * - settling_gain8_125c
     - us
     - 0.8119 (temp=125)
     - 0.8894 (temp=125)
     - 0.8894 (temp=125)
     - 0.7346 (temp=125)
     - 0.7346 (temp=125)
     -
     - core extracted, neighbours schematic
   * - step_overshoot_gain8
     - %
     - 0.003299
     - 0.005499
     - 0
     - 0.0131
     - 0
     -
     - core extracted, neighbours schematic
   * - step_overshoot_gain2
     - %
     - 0.009841
     - 0.009855
     - 0.003277
     - 0.009801
     - 0.0618
     -
     - core extracted, neighbours schematic
   * - pin_change_window
     - % of full scale
     - 0.08925
     - 0.1239
     - 0.0865
     - 0.1119
     - 0.0919
     -
     - core extracted, neighbours schematic
   * - column_fullscale_gain2
     - V
     - 0.6273
     - 0.6258
     - 0.6276
     - 0.6261
     - 0.6282
     -
     - core extracted, neighbours schematic
   * - stab_op_sum
     - mV
     - 0.01226
     - 0.009132
     - 0.008914
     - 0.01732
     - 0.00386
     -
     - leaf schematics, extracted loads
   * - stab_op_outputs
     - mV
     - 3.136
     - 3.447
     - 2.53
     - 4.439
     - 6.132
     -
     - leaf schematics, extracted loads
   * - stab_op_divider
     - mV
     - 1.842
     - 1.029
     - 0.3756
     - 4.224
     - 3.553
     -
     - leaf schematics, extracted loads
   * - noise_op_sum
     - mV
     - 0.008844 (temp=105)
     -
     - 0.008914 (temp=105)
     -
     - 0.00386 (temp=105)
     -
     - leaf schematics, extracted loads
   * - column_sink_saturated_gain2
     - mV
     - 583
     - 375.3
     - 416.4
     - 766.7
     - 807.1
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
     - 73.12
     - 77.3
     - 75.54
     - 69.4
     - 69.43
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
     - 79.24
     - 86.82
     - 80.62
     - 76.11
     - 71.38
     -
     - schematic
   * - a2_slew
     - V/us
     - 14.74
     - 13.68
     - 13.54
     - 16.05
     - 15.67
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
     - 79.68
     - 85.34
     - 85.48
     - 73.97
     - 74.95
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
     - 5.175
     - 5.073
     - 5.077
     - 5.295
     - 5.299
     -
     - core extracted, neighbours schematic
   * - divider_ratio_gain2
     - 
     - 3.236
     - 3.129
     - 3.133
     - 3.362
     - 3.367
     -
     - core extracted, neighbours schematic
   * - adc_injection_slope_levels
     - mV/V
     - 0.04473
     - 0.04104
     - 0.02117
     - 0.07169
     - 0.04295
     -
     - schematic
   * - core_gain8_error
     - %
     - 0.02598
     -
     - -0.01783
     - 0.03843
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
     - yes
     - SIGNOFF FAIL
     - spec: divider_x_parasitic (fail)
     - none
   * - hazel_core
     - yes
     - SIGNOFF FAIL
     - spec: core_gain8_error (fail)
     - core.area_um2 = 54876.2, core.wiring_fF = 759.836
