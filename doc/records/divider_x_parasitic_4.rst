X parasitic, attempt 4
======================

The divider as drawn: each group selected at its top plates by a select
switch (0.8u to 6.4u, l = 0.45u, drain on X) with a rest switch to VSS and
every bottom plate at VSS, C_alpha1 and the fixed pair in the array's centre,
and the group tracks on Metal5 in the gaps between grounded bottom plates.
Three arrangements were extracted, with 36.5 fF, 30.2 fF and 28.3 fF of
wiring on X; the last is drawn.

Run: ``signoff sim signoff/hazel_column.toml core_divider --corner CORNER`` on
the extracted core at the five corners, X's capacitance to ground less the
drawn fixed pair and selected groups read from the netlist's sizes.

Result: 39.5 fF to 40.2 fF on X at code 0 and 144.3 fF to 146.0 fF at code
15. Each group's track and bus add 13 fF to 16 fF whatever its size, so group
1 brings 19 fF to X and group 8 51 fF. Every selected half-unit's top plate
and its group's wiring stay on X, so the 30 fF cannot hold at every code with
this unit and plate. The trim of C_alpha1 and the fixed pair takes the load
into the ratio, and every code's 1 + alpha lies within 3.9 % of 2 + code.
