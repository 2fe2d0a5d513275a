Stability of every alpha code
=============================

This file is written by ``doc/sweep.tcl`` from the runs of ``make sweep``
(the ``stab`` bench at tt on the schematics, one run a code and range); it
is not edited by hand. The stated codes are 3 at gain 8 and 1 at gain 2.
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
     - 78.4
     - 0
     - 0
     - 65.5
     - 0
     - 0
     - yes
   * - 1
     - 73.8
     - 0
     - 0.00785
     - 56.4
     - 0.223
     - 0.54
     - yes
   * - 2
     - 69.4
     - 0
     - 0.03
     - 49.3
     - 1.52
     - 5.21
     - yes
   * - 3
     - 65.4
     - 0.0265
     - 0.612
     - 44
     - 2.89
     - 11.2
     - yes
   * - 4
     - 61.5
     - 0.516
     - 2.68
     - 39.8
     - 4.26
     - 16.5
     - yes
   * - 5
     - 58
     - 1.23
     - 5.37
     - 36.5
     - 5.38
     - 20.9
     - yes
   * - 6
     - 54.8
     - 2.01
     - 8.24
     - 33.9
     - 6.34
     - 24.7
     - yes
   * - 7
     - 52.1
     - 2.71
     - 11
     - 31.8
     - 7.26
     - 27.9
     - yes
   * - 8
     - 49.5
     - 3.49
     - 13.6
     - 29.9
     - 8.21
     - 30.8
     - yes
   * - 9
     - 47.3
     - 4.15
     - 16
     - 28.5
     - 9.04
     - 33.2
     - yes
   * - 10
     - 45.4
     - 4.74
     - 18.2
     - 27.2
     - 9.82
     - 35.3
     - yes
   * - 11
     - 43.7
     - 5.27
     - 20.2
     - 26.1
     - 10.5
     - 37.2
     - yes
   * - 12
     - 42.2
     - 5.84
     - 22
     - 25.1
     - 11.2
     - 38.9
     - yes
   * - 13
     - 40.8
     - 6.39
     - 23.7
     - 24.3
     - 11.8
     - 40.3
     - yes
   * - 14
     - 39.6
     - 6.92
     - 25.2
     - 23.5
     - 12.4
     - 41.7
     - yes
   * - 15
     - 38.5
     - 7.41
     - 26.6
     - 22.9
     - 13
     - 42.9
     - yes

Codes not stable in both ranges: 0 of 16.
