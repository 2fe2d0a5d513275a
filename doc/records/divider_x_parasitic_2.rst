X parasitic, attempt 2
======================

Attempt 1's divider with switches of half the width: 0.3u (one finger),
0.6u, 1.2u and 2.4u, which move the group poles near 210 MHz at ss_cold and
115 MHz at ss_hot, still above the loop's 30 MHz.

Run: ``signoff sim signoff/hazel_column.toml alpha_ratio --corner CORNER`` (a
schematic bench since replaced by ``core_divider``) on the schematic at the
five corners.

Result: 11.7 fF to 11.8 fF on X at code 0 and 69 fF to 78 fF at code 15.
