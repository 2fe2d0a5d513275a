X parasitic, attempt 3
======================

Attempt 2's switches without the reset dummy, whose channel sits on X through
the whole amplify phase, and with the top plates estimated for TopMetal1
joins (1.19 fF a half-unit).

Run: ``signoff sim signoff/hazel_column.toml alpha_ratio --corner CORNER`` (a
schematic bench since replaced by ``core_divider``) on the schematic at the
five corners.

Result: 4.9 fF to 5.3 fF on X at code 0, 22.8 fF to 26.5 fF at code 3,
36.7 fF to 42.6 fF at code 7 and 57 fF to 66 fF at code 15. Without any
track, code 15 would still read about 31 fF to 39 fF, because the 30
switched half-units alone carry about 36 fF of top-plate load.
