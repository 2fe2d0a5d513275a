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

Codes
-----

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

Check on the whole channel
--------------------------

The ``stab`` bench closes the loop with the real switches, clock generator
and bias bank at tt (schematic). At gain 8 with code 3 the composite loop has
65 degrees of phase margin and 0.03 dB of closed-loop peaking; at gain 2 with
code 1 it has 56 degrees and 0.22 dB, close to the 0.16 dB that Q = 0.785
gives. The transient step of the same bench is the cross-check on the
peaking. Every corner's figures are in the datasheet.
