Stability of every alpha code
=============================

This file is written by ``doc/sweep.tcl`` from the runs of ``make sweep``
(the ``stab`` bench at tt, one run a code and range, on the leaf schematics
with the extracted core's loads on SUM, OUT1, X and OUT); it is not edited
by hand. The stated codes are 2 at gain 8 and 0 at gain 2.
A code is stable where its phase margin is positive.

.. list-table::
   :header-rows: 1

   * - code
     - gain 8 margin (deg)
     - gain 8 peaking (dB)
     - gain 8 overshoot (%)
     - gain 2 margin (deg)
     - gain 2 peaking (dB)
     - gain 2 overshoot (%)
     - stable in both
   * - 0
     - 73.9
     - 0
     - 0.243
     - 56.2
     - 0.301
     - 0.762
     - yes
   * - 1
     - 68.8
     - 0
     - 0.261
     - 48.7
     - 1.62
     - 7.69
     - yes
   * - 2
     - 63.8
     - 0.0131
     - 0.594
     - 42.8
     - 3.02
     - 14.3
     - yes
   * - 3
     - 59.4
     - 0.511
     - 2.8
     - 38.4
     - 4.33
     - 19.7
     - yes
   * - 4
     - 55.1
     - 1.3
     - 6.19
     - 34.6
     - 5.55
     - 24.7
     - yes
   * - 5
     - 51.8
     - 2.03
     - 9.27
     - 31.9
     - 6.46
     - 28.5
     - yes
   * - 6
     - 48.9
     - 2.7
     - 12.2
     - 29.7
     - 7.29
     - 31.7
     - yes
   * - 7
     - 46.4
     - 3.39
     - 14.8
     - 27.9
     - 8.14
     - 34.5
     - yes
   * - 8
     - 43.9
     - 4.11
     - 17.6
     - 26.1
     - 9.04
     - 37.2
     - yes
   * - 9
     - 42
     - 4.68
     - 19.9
     - 24.8
     - 9.78
     - 39.3
     - yes
   * - 10
     - 40
     - 5.26
     - 22.2
     - 23.5
     - 10.6
     - 41.5
     - yes
   * - 11
     - 38.5
     - 5.73
     - 24
     - 22.6
     - 11.2
     - 43.1
     - yes
   * - 12
     - 37
     - 6.34
     - 25.9
     - 21.6
     - 11.9
     - 44.8
     - yes
   * - 13
     - 35.9
     - 6.82
     - 27.4
     - 20.8
     - 12.4
     - 46.1
     - yes
   * - 14
     - 34.7
     - 7.33
     - 29
     - 20.1
     - 13
     - 47.5
     - yes
   * - 15
     - 33.8
     - 7.73
     - 30.2
     - 19.5
     - 13.5
     - 48.5
     - yes

Codes not stable in both ranges: 0 of 16.
