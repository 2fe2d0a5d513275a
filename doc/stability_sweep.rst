Stability of every alpha code
=============================

This file is written by ``doc/sweep.tcl`` from the runs of ``make sweep``
(the ``stab`` bench at tt, one run a code and range, on the leaf schematics
with the extracted core's loads on SUM, OUT1, X and OUT); it is not edited
by hand. The stated codes are 3 at gain 8 and 1 at gain 2.
A code is stable where its phase margin is positive. Q is read from the
closed-loop response, as its gain where the phase has turned 90 degrees
from that at 100 kHz, over the gain at 100 kHz.

.. list-table::
   :header-rows: 1

   * - code
     - gain 8 margin (deg)
     - gain 8 peaking (dB)
     - gain 8 Q read
     - gain 8 overshoot (%)
     - gain 2 margin (deg)
     - gain 2 peaking (dB)
     - gain 2 Q read
     - gain 2 overshoot (%)
     - stable in both
   * - 0
     - 81.5
     - 0
     - 0.222
     - 0.0654
     - 70.5
     - 0
     - 0.418
     - 0.00328
     - yes
   * - 1
     - 76.2
     - 0
     - 0.388
     - 0.252
     - 61
     - 0.0315
     - 0.669
     - 0
     - yes
   * - 2
     - 71.2
     - 0
     - 0.522
     - 0.284
     - 54.1
     - 0.95
     - 0.872
     - 4.46
     - yes
   * - 3
     - 65.8
     - 0
     - 0.669
     - 0.804
     - 48.1
     - 2.22
     - 1.09
     - 10.6
     - yes
   * - 4
     - 62.2
     - 0.339
     - 0.771
     - 2.54
     - 44.7
     - 3.09
     - 1.24
     - 14.4
     - yes
   * - 5
     - 57.8
     - 1.06
     - 0.909
     - 5.8
     - 41
     - 4.08
     - 1.44
     - 18.9
     - yes
   * - 6
     - 54.5
     - 1.74
     - 1.03
     - 8.73
     - 38.4
     - 4.93
     - 1.61
     - 22.2
     - yes
   * - 7
     - 51.2
     - 2.51
     - 1.16
     - 11.9
     - 36.1
     - 5.76
     - 1.79
     - 25.4
     - yes
   * - 8
     - 49.3
     - 2.96
     - 1.24
     - 13.8
     - 34.7
     - 6.23
     - 1.9
     - 27.2
     - yes
   * - 9
     - 46.8
     - 3.58
     - 1.37
     - 16.5
     - 33
     - 6.87
     - 2.06
     - 29.6
     - yes
   * - 10
     - 44.9
     - 4.17
     - 1.47
     - 18.6
     - 31.8
     - 7.36
     - 2.19
     - 31.4
     - yes
   * - 11
     - 43
     - 4.77
     - 1.59
     - 20.8
     - 30.6
     - 7.86
     - 2.33
     - 33.2
     - yes
   * - 12
     - 41.7
     - 5.16
     - 1.68
     - 22.2
     - 29.8
     - 8.17
     - 2.43
     - 34.4
     - yes
   * - 13
     - 40.2
     - 5.66
     - 1.79
     - 24
     - 28.8
     - 8.58
     - 2.55
     - 35.8
     - yes
   * - 14
     - 39
     - 6.05
     - 1.89
     - 25.4
     - 28.1
     - 8.89
     - 2.66
     - 37
     - yes
   * - 15
     - 37.8
     - 6.47
     - 2
     - 26.9
     - 27.4
     - 9.22
     - 2.78
     - 38.1
     - yes

Codes not stable in both ranges: 0 of 16.
