X parasitic, attempt 1
======================

Each binary group's top plates were joined on a node of their own and
switched to X by an NMOS driven by the code bit, its drain on X, with every
group's bottom plate at VSS. Switches of 0.6u, 1.2u, 2.4u and 4.8u (two
fingers, four for group 8) put each group's pole near 420 MHz at ss_cold and
230 MHz at ss_hot. The top plates' loads were estimated for a TopMetal2 strip
over each column (1.37 fF a half-unit, from a Magic extraction of a 5 by 5
block at the array's pitch), with 2 fF a column and 1.5 fF of bus for each
group's track.

Run: ``signoff sim signoff/hazel_column.toml alpha_ratio --corner CORNER`` (a
schematic bench since replaced by ``core_divider``) on the schematic at the
five corners.

Result: 13.5 fF to 13.7 fF on X at code 0 and 82 fF to 91 fF at code 15,
against the plan's 30 fF. Every group that is on brings its top plates, its
track and its switch's channel to X.
