Choice of alpha
===============

The composite's closed loop is second order when both op-amps are single-pole
(A1 = w1/s, A2 = w2/s), with the inner divider 1/(1 + alpha) around A2 and
the outer feedback 1/N around the whole:

.. math::

   w_0 = \sqrt{w_1 w_2 / N}, \qquad Q = (1 + \alpha)\sqrt{w_1 / (N w_2)}

A maximally flat response (Q = 0.707) needs

.. math::

   \alpha = \sqrt{N w_2 / (2 w_1)} - 1

which gives the value of 6.11 for equal op-amps at a noise gain of 101 found
in the reference thesis on switched-capacitor composite op-amps (Chapter V,
section A). ``figures::flat_alpha`` in ``measure/figures.tcl`` computes it.

Measured inputs
---------------

Every figure below is from the schematic at tt (3.3 V, 27 C), through
``signoff sim signoff/hazel_column.toml BENCH --corner tt``.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - bench
   * - w1 / 2 pi, A1 with its amplify load
     - 4.16 MHz
     - ``ota_a1_ac`` (``ugf_mhz``)
   * - w2 / 2 pi, A2 into 1.7 pF
     - 23.95 MHz
     - ``ota_a2_ac`` (``ugf_mhz``)
   * - w2 / w1
     - 5.76
     -
   * - SUM parasitic: A1 input, track estimate, switch
     - about 55 fF
     - ``ota_a1_ac`` (``cin_ff``, 38 fF) and the gain array's 15 fF track
   * - N at gain 8, (C_S + C_F + C_p) / C_F
     - 9.22
     - 2.25 pF of units plus the parasitic, over 250 fF
   * - N at gain 2
     - 3.07
     - over 750 fF
   * - divider ratio at code 3 / code 1 / code 0
     - 4.28 / 2.30 / 1.32
     - ``alpha_ratio``, X parasitic and a 10 fF stand-in for A2's gate included

Codes on the schematic
----------------------

These were the stated codes until the core was drawn. The divider's
extracted parasitic (below) replaced them.

.. list-table::
   :header-rows: 1

   * - range
     - flat alpha
     - code (pins A3..A0)
     - real ratio
     - Q from the formula
   * - gain 8
     - 4.15
     - 3 (0011)
     - 4.28
     - 0.725
   * - gain 2
     - 1.97
     - 1 (0001)
     - 2.30
     - 0.785

Code 0 at gain 2 would give Q = 0.55, so code 1 is the nearer to flat. The
divider's 22 fF on X adds about 0.3 to every code's ratio; it is already in
the real ratios above.

Extracted divider
-----------------

The ``core_divider`` testbench reads the divider on the extracted layout of
the core. The core is held in its amplify state (P1E low, P1EB high) with the
bias bank, the CDS switch at gain 8 and the 1 pF ADC capacitor around it, and
the baseline carries a small signal at 10 kHz, where the divider is purely
capacitive. X/OUT gives 1 + alpha for each of the 16 codes. A second run
drives a current into X, and the part of X's capacitance that is neither the
drawn C_alpha1 nor the drawn C_alpha2 of the code is X's parasitic to ground.
It includes the off groups' bottom plates, the switch junctions and A2's input
as it acts in the loop. The drawn pair C_alpha1 is 100.0 fF at tt (90.1 fF at
ff, 109.8 fF at ss). Every figure below is from the extracted layout, through
``signoff sim signoff/hazel_column.toml core_divider --corner CORNER`` at the
five corners.

.. list-table::
   :header-rows: 1

   * - code
     - drawn 1 + alpha
     - 1 + alpha, tt
     - 1 + alpha, every corner
     - X parasitic at tt (fF)
   * - 0
     - 2
     - 3.24
     - 3.13 to 3.37
     - 130.2
   * - 1
     - 3
     - 4.20
     - 4.10 to 4.33
     - 129.3
   * - 2
     - 4
     - 5.17
     - 5.07 to 5.30
     - 129.1
   * - 3
     - 5
     - 6.11
     - 6.02 to 6.23
     - 124.5
   * - 4
     - 6
     - 7.15
     - 7.05 to 7.27
     - 131.6
   * - 5
     - 7
     - 8.06
     - 7.97 to 8.18
     - 124.7
   * - 6
     - 8
     - 8.98
     - 8.90 to 9.09
     - 119.1
   * - 7
     - 9
     - 9.87
     - 9.79 to 9.96
     - 108.4
   * - 8
     - 10
     - 10.88
     - 10.81 to 10.98
     - 112.8
   * - 9
     - 11
     - 11.80
     - 11.73 to 11.88
     - 104.8
   * - 10
     - 12
     - 12.84
     - 12.76 to 12.93
     - 111.1
   * - 11
     - 13
     - 13.72
     - 13.66 to 13.80
     - 99.4
   * - 12
     - 14
     - 14.76
     - 14.69 to 14.84
     - 107.8
   * - 13
     - 15
     - 15.62
     - 15.57 to 15.69
     - 93.7
   * - 14
     - 16
     - 16.61
     - 16.56 to 16.68
     - 94.7
   * - 15
     - 17
     - 17.44
     - 17.40 to 17.49
     - 76.9

The parasitic varies by less than 1 fF between corners. X also couples to OUT
by 2.0 to 2.9 fF beyond the drawn pair, which lowers every ratio slightly.

X parasitic
~~~~~~~~~~~

The parasitic on X is 77 to 132 fF, depending on the code, against a budget
of 30 fF. The worst is 131.6 fF at code 4 (tt) and 132.1 fF at ss_hot. The
budget is exceeded by a factor of four on the extracted layout, while the
``divider_x_parasitic`` row reads the schematic alone. The extracted netlist
gives the main parts: 39.6 fF from X's wiring and top plates to VSS, 55.0 fF
from the bottom plates to VSS (1.8 fF for each half-unit), which lands on X
for every group that is off, and 18.4 fF from the bottom plates to X, which
counts for every group that is on. The couplings between bottom plates of
different groups count when one group is on and the other off, so the figure
is not monotonic in the code.

Code 0 therefore does not mean alpha near 1. Its 1 + alpha is 3.24 at tt
(alpha = 2.24), and 3.13 to 3.37 over the corners.

Codes on the extracted divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With w1, w2 and N from the measured inputs above (schematic, tt) and the
extracted 1 + alpha at tt, the formula gives:

.. list-table::
   :header-rows: 1

   * - range
     - 1 + alpha for Q = 0.707
     - code
     - 1 + alpha, tt
     - Q, tt
     - Q, every corner
   * - gain 8
     - 5.15
     - 3 (0011)
     - 6.11
     - 0.839
     - 0.826 to 0.855
   * - gain 8
     - 5.15
     - 2 (0010)
     - 5.17
     - 0.710
     - 0.696 to 0.727
   * - gain 2
     - 2.97
     - 1 (0001)
     - 4.20
     - 1.000
     - 0.975 to 1.030
   * - gain 2
     - 2.97
     - 0 (0000)
     - 3.24
     - 0.770
     - 0.744 to 0.801

The corner spread in the last column is that of the divider alone. On the
extracted divider, codes 3 and 1 are no longer the nearest to flat. Code 2 is
the flat code at gain 8, and code 0 at gain 2. Code 1 at gain 2 gives
Q = 1.0, which the formula turns into 1.25 dB of closed-loop peaking, and
code 3 at gain 8 gives 0.38 dB. At code 0, more than half of the capacitance
from X to ground is parasitic, so its ratio moves with the layout of the array.
The extracted op-amps and the extracted SUM node can also move w1, w2 and N,
and the ``stab`` bench is the check on the whole loop.

Stated codes
------------

The stated codes are 2 (0010) at gain 8 and 0 (0000) at gain 2, and the
channel's benches run with them. The rows ``divider_ratio_gain8`` and
``divider_ratio_gain2`` hold their extracted 1 + alpha in the band of Q 0.667
to 0.75 at gain 8 and 0.667 to 0.82 at gain 2 at every corner. Gain 2 would be
flat at 1 + alpha = 2.97, below the 3.24 that code 0 reaches, so code 0 is the
nearest and not exactly flat.

Check on the whole channel
--------------------------

The ``stab`` bench closes the loop with the real switches, clock generator
and bias bank, on the probed copy of the core with the extracted core's loads
and the divider's plate estimates. At tt, gain 8 with code 2 has 64 degrees of
phase margin and 0.01 dB of closed-loop peaking, and gain 2 with code 0 has
56 degrees and 0.30 dB; the worst corner is ff_hot, with 61 and 51 degrees and
0.08 dB and 0.67 dB. With the previous codes the same bench read 1.62 dB of
gain-2 peaking at tt and 2.4 dB at ff_hot. The ``step`` bench on the unprobed
channel with the extracted core is the transient cross-check; its small
baseline step overshoots by 0.06 % at most. Every corner's figures are in
``doc/results.rst``.
