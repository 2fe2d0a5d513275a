ADC gate hold step against output level
=======================================

This file is written by ``doc/injection_levels.tcl`` from the runs of
``make injection-levels`` (the ``adc_injection_levels`` bench on the
schematics of the clock generator and the CDS switches, 17 output levels
from 0.5 V to 2.5 V held through 1 kOhm, gain 8); it is not edited by hand.
The step is SAMPLE 200 ns after the P2 falling edge less SAMPLE 20 ns
before it, with the 1 pF sampling capacitor. The row
adc_injection_slope_levels holds the slope to 0.8 mV/V at every corner.

.. list-table::
   :header-rows: 1

   * - output level (V)
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - 0.500
     - -0.1553
     - -0.1256
     - -0.1832
   * - 0.625
     - -0.1443
     - -0.1148
     - -0.1760
   * - 0.750
     - -0.1332
     - -0.1044
     - -0.1659
   * - 0.875
     - -0.1227
     - -0.0944
     - -0.1547
   * - 1.000
     - -0.1123
     - -0.0845
     - -0.1437
   * - 1.125
     - -0.1020
     - -0.0750
     - -0.1350
   * - 1.250
     - -0.0940
     - -0.0660
     - -0.1320
   * - 1.375
     - -0.0870
     - -0.0560
     - -0.1250
   * - 1.500
     - -0.0810
     - -0.0510
     - -0.1180
   * - 1.625
     - -0.0770
     - -0.0490
     - -0.1130
   * - 1.750
     - -0.0750
     - -0.0460
     - -0.1100
   * - 1.875
     - -0.0730
     - -0.0430
     - -0.1090
   * - 2.000
     - -0.0700
     - -0.0380
     - -0.1070
   * - 2.125
     - -0.0670
     - -0.0400
     - -0.1040
   * - 2.250
     - -0.0640
     - -0.0420
     - -0.1010
   * - 2.375
     - -0.0630
     - -0.0450
     - -0.0970
   * - 2.500
     - -0.0660
     - -0.0470
     - -0.0940
   * - best-fit slope (mV/V, magnitude)
     - 0.0447
     - 0.0410
     - 0.0429
   * - worst departure from the line (mV)
     - -0.0174
     - -0.0221
     - -0.0127
