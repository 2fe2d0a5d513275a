Results
=======

This file is written by ``doc/results.tcl`` from the values of the
sign-off run named below; it is not edited by hand.

Run: signoff run signoff/hazel_column.toml, 2026-12-25.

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
     - 0.3648
     -
     -
     -
     -
     -
     - schematic
   * - function_corners
     - % of full scale
     - 0.3648
     - 0.2917
     - 0.2646
     - 0.4792
     - 0.3572
     -
     - schematic
   * - gain2_error
     - %
     - 0.009688
     - 0.002873
     - -0.00308
     - 0.01839
     - 0.004456
     -
     - schematic
   * - gain8_error
     - %
     - 0.05091
     - -0.003498
     - -0.02047
     - 0.09085
     - 0.02806
     -
     - schematic
   * - gain2_error_mismatch
     - %
     -
     -
     -
     -
     -
     - -0.1261 to 0.09433 (20)
     - schematic
   * - gain8_error_mismatch
     - %
     -
     -
     -
     -
     -
     - -0.1675 to 0.1488 (20)
     - schematic
   * - settling_gain8
     - us
     - 1.014
     - 1.009
     - 1.231
     - 0.8699
     - 1.051
     -
     - schematic
   * - inl_gain8
     - % of full scale
     - 0.00863 (temp=-40 vdd=3.0), 0.008021 (temp=105 vdd=3.0)
     - 0.01005 (temp=-40 vdd=3.0), 0.006015 (temp=105 vdd=3.0)
     -
     - 0.006436 (temp=-40 vdd=3.0), 0.005565 (temp=105 vdd=3.0)
     -
     -
     - schematic
   * - noise_gain8
     - uV rms
     - 204.9 (temp=105)
     -
     - 207.9 (temp=105)
     -
     - 208 (temp=105)
     -
     - schematic
   * - supply_shift_gain8
     - mV
     - 4.75
     - 3.33
     - 0.2
     - 2.53
     - 1.96
     -
     - schematic
   * - supply_current
     - uA
     - 94.81
     -
     -
     -
     -
     -
     - schematic
   * - a1_phase_margin
     - deg
     - 80.41
     - 85.49
     - 79.59
     - 80.43
     - 76.86
     -
     - schematic
   * - a2_phase_margin
     - deg
     - 93.79
     - 101.1
     - 92.63
     - 93.47
     - 86.87
     -
     - schematic
   * - gain8_phase_margin
     - deg
     - 65.39
     - 66.44
     - 65.8
     - 64.17
     - 62.68
     -
     - schematic
   * - gain2_phase_margin
     - deg
     - 56.42
     - 60.44
     - 57.11
     - 54.68
     - 52.25
     -
     - schematic
   * - gain8_peaking
     - dB
     - 0.02652
     - 0
     - 0.009312
     - 0.05876
     - 0.07995
     -
     - schematic
   * - gain2_peaking
     - dB
     - 0.2233
     - 0.03434
     - 0.178
     - 0.3223
     - 0.5421
     -
     - schematic
   * - offset_sigma_gain8
     - mV
     -
     -
     -
     -
     -
     -
     - schematic
   * - settling_gain8_125c
     - us
     - 1.192 (temp=125)
     - 1.283 (temp=125)
     - 1.283 (temp=125)
     - 1.095 (temp=125)
     - 1.095 (temp=125)
     -
     - schematic
   * - pin_change_window
     - % of full scale
     - 0.3679
     - 0.2983
     - 0.2869
     - 0.4838
     - 0.3638
     -
     - schematic
   * - column_fullscale_gain2
     - V
     - 0.6065
     - 0.6054
     - 0.6067
     - 0.6039
     - 0.607
     -
     - schematic
   * - stab_op_sum
     - mV
     - 0.008064
     - 0.005134
     - 0.005113
     - 0.01082
     - 0.01146
     -
     - schematic
   * - stab_op_outputs
     - mV
     - 8.855
     - 6.684
     - 4.789
     - 13.73
     - 19.74
     -
     - schematic
   * - stab_op_divider
     - mV
     - 2.344
     - 1.669
     - 0.7414
     - 4.976
     - 4.041
     -
     - schematic
   * - noise_op_sum
     - mV
     - 0.004045 (temp=105)
     -
     - 0.005113 (temp=105)
     -
     - 0.01146 (temp=105)
     -
     - schematic
   * - column_sink_saturated_gain2
     - mV
     - 561.8
     - 369.9
     - 463.5
     - 721.1
     - 782.2
     -
     - schematic
   * - pixel_column_swing
     - V
     - 0.7948
     - 0.7865
     - 0.7763
     - 0.8117
     - 0.8014
     -
     - schematic
   * - pixel_sink_margin
     - mV
     - 380.6
     - 182.5
     - 305.4
     - 481.6
     - 602.4
     -
     - schematic
   * - pixel_tx_kick
     - mV
     - 11.15
     - 10.6
     - 10.93
     - 6.377
     - 11.31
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
     - 73.13
     - 77.31
     - 75.55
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
     - 1023
     - 950.9
     - 1787
     - 641.8
     - 1120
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
     - 21.83
     - 21.68
     - 21.81
     - 21.93
     - 22.75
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
