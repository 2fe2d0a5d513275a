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

The divider
-----------

C_alpha1 (two plates from X to OUT2) and C_alpha2 (from X to VSS) set the
inner loop's ratio X/OUT = 1/(1 + alpha). C_alpha2 is a fixed pair and four
binary groups of 2, 4, 8 and 16 half-units of 5.72 um. Each group is selected
at its top plates: a select switch (0.8u to 6.4u, l = 0.45u, its drain on X)
joins the group to X when its code bit is high, and a rest switch holds an
off group's top plates at VSS. Every bottom plate is at VSS, except
C_alpha1's at OUT2. An off group therefore leaves only its select switch's
junction on X.

What remains on X is a constant part (the switch junctions, A2's gate, X's
wiring and C_alpha1's own top plate) and a part that grows with each selected
group (its top plates, track and bus). The fixed pair is drawn smaller by the
constant part and C_alpha1 larger by the proportional part, both from the
extracted core. With the plates of 5.84 um and 4.96 um that the first cut
drew, the extracted core read 1 + alpha = 2.08 + 1.00 code at tt with a
worst error of 6.9 %. A best fit of the 16 extracted ratios gave 5.89 um for
C_alpha1 and 4.55 um for the fixed pair, which are drawn. The group wiring is
not proportional to the group's size (about 19 fF for group 1 and 51 fF for
group 8, with the select switch's junction), so the ratio cannot be made
exact by the two plates alone, and the worst code is off by up to 3.9 %.

Extracted divider
-----------------

The ``core_divider`` testbench reads the divider on the extracted layout of
the core. The core is held in its amplify state (P1E low, P1EB high) with the
bias bank, the CDS switch at gain 8 and the 1 pF ADC capacitor around it, and
the baseline carries a small signal at 10 kHz, where the divider is purely
capacitive. X/OUT gives 1 + alpha for each of the 16 codes. A second run
drives a current into X, and X's capacitance to ground less the drawn fixed
pair and selected groups is X's parasitic. The drawn capacitances come from
the plate sizes in the alpha array's netlist, at the area and edge
capacitance that two reference plates in the testbench give at the corner
(C_alpha1 is 106.0 fF at tt, 95.5 fF at ff and 116.4 fF at ss). The figures
below are from ``signoff sim signoff/hazel_column.toml core_divider --corner
CORNER`` at the five corners, on the extracted core.

.. list-table::
   :header-rows: 1

   * - code
     - drawn 1 + alpha
     - 1 + alpha, tt
     - 1 + alpha, every corner
     - error, every corner (%)
     - X parasitic at tt (fF)
   * - 0
     - 2
     - 1.96
     - 1.93 to 1.99
     - -3.7 to -0.3
     - 39.8
   * - 1
     - 3
     - 3.06
     - 3.02 to 3.12
     - +0.5 to +3.9
     - 59.2
   * - 2
     - 4
     - 4.03
     - 3.98 to 4.08
     - -0.6 to +2.1
     - 63.7
   * - 3
     - 5
     - 5.09
     - 5.03 to 5.16
     - +0.6 to +3.3
     - 79.1
   * - 4
     - 6
     - 5.90
     - 5.85 to 5.96
     - -2.5 to -0.7
     - 68.6
   * - 5
     - 7
     - 7.00
     - 6.94 to 7.07
     - -0.9 to +1.0
     - 87.9
   * - 6
     - 8
     - 7.92
     - 7.86 to 7.99
     - -1.7 to -0.1
     - 88.6
   * - 7
     - 9
     - 8.98
     - 8.91 to 9.07
     - -1.0 to +0.7
     - 103.9
   * - 8
     - 10
     - 9.82
     - 9.76 to 9.90
     - -2.4 to -1.0
     - 91.2
   * - 9
     - 11
     - 10.90
     - 10.83 to 11.00
     - -1.6 to -0.0
     - 108.4
   * - 10
     - 12
     - 11.85
     - 11.77 to 11.94
     - -1.9 to -0.5
     - 111.0
   * - 11
     - 13
     - 12.89
     - 12.80 to 12.99
     - -1.5 to -0.1
     - 124.2
   * - 12
     - 14
     - 13.69
     - 13.62 to 13.78
     - -2.7 to -1.6
     - 116.1
   * - 13
     - 15
     - 14.76
     - 14.68 to 14.87
     - -2.1 to -0.9
     - 133.2
   * - 14
     - 16
     - 15.67
     - 15.58 to 15.77
     - -2.6 to -1.5
     - 131.9
   * - 15
     - 17
     - 16.70
     - 16.61 to 16.81
     - -2.3 to -1.1
     - 145.0

The row ``divider_alpha_error`` holds the worst error over the 16 codes
within 5 % at every corner (3.9 % at ff_hot). X also couples to OUT by 2.1 fF
to 2.9 fF beyond the drawn C_alpha1.

X parasitic
~~~~~~~~~~~

X carries 39.5 fF to 40.2 fF beyond the drawn plates at code 0 and 144.3 fF
to 146.0 fF at code 15, against the plan's 30 fF. Every selected half-unit's
top plate and its group's track and bus stay on X, so the parasitic grows
with the code, and the trim of the two plates takes it into the ratio. The
row ``divider_x_parasitic`` stays printed as unmet and out of reach, with
the records of the earlier attempts (``doc/design_notes.rst``, Divider
groups selected on X).

Codes and flatness
------------------

Each range takes the code whose measured closed-loop response is nearest to
maximally flat. The measured Q is read from the ``stab`` bench's closed-loop
response, as the gain where the phase has turned 90 degrees from that at
100 kHz over the gain at 100 kHz. The formula's Q uses w1 and w2 from
``ota_a1_ac`` and ``ota_a2_ac`` at the corner, N of 9.22 and 3.07, and the
extracted 1 + alpha. Every figure is from ``signoff sim`` at the corner: the
op-amp benches on the schematic, ``core_divider`` on the extracted core, and
``stab`` on the leaf schematics with the extracted core's loads.

.. list-table::
   :header-rows: 1

   * - corner
     - w1 / w2 (MHz)
     - gain 8, code 3: 1 + alpha, Q formula / measured, peaking (dB)
     - gain 2, code 1: 1 + alpha, Q formula / measured, peaking (dB)
   * - tt
     - 4.23 / 22.09
     - 5.09, 0.73 / 0.67, 0
     - 3.06, 0.77 / 0.67, 0.03
   * - ss_hot
     - 3.05 / 16.44
     - 5.04, 0.72 / 0.66, 0
     - 3.02, 0.74 / 0.67, 0.03
   * - ss_cold
     - 4.76 / 25.45
     - 5.03, 0.72 / 0.58, 0
     - 3.02, 0.74 / 0.51, 0
   * - ff_hot
     - 3.76 / 19.48
     - 5.16, 0.75 / 0.75, 0.07
     - 3.12, 0.78 / 0.81, 0.26
   * - ff_cold
     - 5.81 / 29.25
     - 5.16, 0.76 / 0.69, 0.01
     - 3.11, 0.79 / 0.69, 0.06

The formula leaves out A1's second pole and its nulling zero, A2's input
gate on X and the switch resistances. At ff_hot the measured Q at gain 2 lies
above the formula's, and elsewhere below it, because A1's nulling resistor
(14 um of rppd, about 7.3 kOhm) places its zero where its phase lead damps the
gain-2 loop. With the first-cut op-amps (A1's resistor 10.5 um, A2's Miller
capacitor 19.5 um) code 1 gave 0.13 dB of gain-2 peaking at tt and 0.40 dB at
ff_hot. The choice of the resistor and of A2's Miller capacitor (20.5 um,
0.63 pF) came from eight runs, recorded in ``doc/design_notes.rst`` (Gain-2
peaking at code 1), which keep the gain-8 settling at ss_hot within the
earlier 0.83 us.

Stated codes
------------

The stated codes are 3 (0011) at gain 8 and 1 (0001) at gain 2, and the
channel's benches run with them. The rows ``divider_ratio_gain8`` and
``divider_ratio_gain2`` hold their extracted 1 + alpha within 5 % of 5 and 3
at every corner. Code 2 at gain 8 (Q 0.52 measured at tt) and code 0 at gain
2 (Q 0.42) are overdamped, and code 4 at gain 8 and code 2 at gain 2 peak by
0.34 dB and 0.95 dB at tt (``doc/stability_sweep.rst``). The ``step`` bench on
the unprobed channel with the extracted core is the transient cross-check.
Every corner's figures are in ``doc/results.rst``.
