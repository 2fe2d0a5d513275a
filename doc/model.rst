Real-number model
=================

``model/hazel_column.sv`` holds ``hazel_column_model``, a SystemVerilog model
of the channel from the column line to SAMPLE. Its signals are real where the
circuit's are analog, and it acts only on MCLK's edges: the falling edge
samples the reset level, and the rising edge (the end of P2) computes the
amplify phase and holds the result. No delay is written into its arithmetic.
The ``model`` bench parameterises it from block simulations at each corner
and runs it in Icarus Verilog (``iverilog -g2012``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - type
     - meaning
   * - mclk
     - logic in
     - master clock, high in reset, low in amplify
   * - g8
     - logic in
     - range, 1 for gain 8
   * - a[3:0]
     - logic in
     - divider code (A3..A0)
   * - col
     - real in
     - column line (V)
   * - vob
     - real in
     - output baseline (V)
   * - out
     - real out
     - OUT at the end of the last P2 (V)
   * - sample
     - real out
     - SAMPLE after the ADC gate has opened (V)
   * - pin_error
     - logic out
     - the cycle just held saw G8 or A3..A0 change outside their window

G8 and A3..A0 are latched on MCLK's falling edge. A change while MCLK is low,
within 50 ns after its rising edge, or within 600 ns before its falling edge
sets ``pin_error`` for that cycle, as the datasheet's pin window states.

Equations
---------

At MCLK's falling edge SUM is left at VOB plus the reset switch's charge
``Q_SUM``, and C_S holds the column's reset level ``V_r``. During P2 the
column is at its signal level ``V_s``, and charge on SUM gives A1's input

.. math::

   e = V_{OB} - V_{SUM} = \frac{(C_S/C_F)(V_r - V_s) - (V_{OUT} - V_{OB}) - Q_{SUM}/C_F}{N},
   \qquad N = \frac{C_S + C_F + C_{SUM}}{C_F}

Each op-amp is one pole with its own DC gain, slew-limited:

.. math::

   \frac{dV_1}{dt} = \mathrm{clip}_{SR_1}\!\left(\omega_1 \left(e - \frac{V_1 - V_{OB}}{A_1(V_1)}\right)\right),
   \qquad
   \frac{dV_{OUT}}{dt} = \mathrm{clip}_{SR_2}\!\left(\omega_2 \left(V_1 - V_X - \frac{V_{OUT} - V_{OB}}{A_2(V_{OUT})}\right)\right)

with the divider node ``V_X = V_OB + (V_OUT - V_OB) / (1 + alpha)`` and
``1 + alpha = R_0 + R_1 code``. A1(V) and A2(V) are linear between the DC
gains at the two output levels of their block runs. OUT starts P2 at VOB
after sharing charge with the 1 pF sampling capacitor, which still holds the
previous sample, and the two states are integrated with fourth-order
Runge-Kutta steps of 1 ns up to MCLK's rising edge. The held sample is OUT
plus the ADC gate's hold step, a quadratic in OUT about 1.5 V.

For small signals the two equations give the composite's second-order
response with ``w0 = sqrt(w1 w2 / N)`` and ``Q = (1 + alpha) sqrt(w1 / (N
w2))``, and the settled output

.. math::

   V_{OUT} - V_{OB} = \frac{(C_S/C_F)(V_r - V_s) - Q_{SUM}/C_F}
   {1 + \dfrac{N}{A_1}\left(\dfrac{1}{1 + \alpha} + \dfrac{1}{A_2}\right)}

Parameters
----------

The ``model`` bench (``model/bench.tcl``) runs each block deck through the
corner's model header and netlist, in its own run folder, and writes the
parameters into ``model_params.svh`` there.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - block run
   * - CS8, CF8, CS2, CF2, CSUM
     - C_S and C_F of each range, and the rest of SUM's capacitance
     - ``model/decks/gain_array.sp`` (array and reset switch at 10 kHz) and
       ``ota_a1_ac`` (``cin_ff``, A1's input in its reset loop)
   * - QSUM
     - charge left on SUM when the reset switch opens
     - ``model/decks/sum_charge.sp``, SUM's step times its whole capacitance
   * - W1, A1_LOW, A1_HIGH
     - A1's unity-gain frequency with its amplify load, DC gain at OUT1 of
       0.4 V and 1.0 V
     - ``ota_a1_ac``
   * - SR1
     - A1's slew rate as a follower with its amplify load
     - ``model/decks/a1_slew.sp``
   * - W2, A2_LOW, A2_HIGH
     - A2's unity-gain frequency into 1.7 pF, DC gain at OUT of 0.35 V and
       VDD - 0.45 V
     - ``ota_a2_ac``
   * - SR2
     - A2's slew rate into 1.7 pF
     - ``ota_a2_step``
   * - RATIO0, RATIO_STEP
     - best-fit line of 1 + alpha over the 16 codes
     - ``core_divider``, on the extracted core
   * - HOLD0, HOLD1, HOLD2
     - ADC gate hold step against OUT, quadratic fit over 17 levels
     - ``adc_injection_levels``
   * - CADC, COUT
     - the sampling capacitor and the rest of A2's 1.7 pF block load
     - stated, 1 pF and 0.7 pF

The op-amps, the gain array and the SUM reset are simulated from their
schematics, the ADC gate with its clock generator from their extracted
layouts, and the divider on the extracted core, because the code's ratio
depends on the drawn array's parasitic on X.

The model leaves out the column line's own settling (the column difference is
applied as a step at the start of P2), the op-amps' offsets and mismatch, the
divider's reset charge on X, noise, the clock generator's non-overlap gaps and
any dependence on VDD other than A2's upper gain level.

Model bench
-----------

For each corner the bench then runs ``benches/gain.sp`` on the channel with
every block extracted, and feeds the model the two gain-8 cycles of that run
(their reset, signal and baseline levels at the sampling edges) with the
stated code. ``model.gain8_agree_pct`` is the magnitude of the model's gain-8
gain over the transistors', less one, in %, both taken from the two levels
as the gain bench takes them. The model then runs a 256-step ramp over the
column full scale in each range (0.25 V at gain 8, 0.6 V at gain 2) from the
transistor run's reset level, and ``model.inl8_pct_fs`` and
``model.inl2_pct_fs`` are the worst departures of the held samples from their
best-fit line, in % of the output full scale (2.0 V and 1.2 V). Each run
leaves ``ramp8.txt`` and ``ramp2.txt`` in its folder.

The extraction and fit procedures are in ``measure/model.tcl``, with their
tcltest cases in ``tests/model.test``.
