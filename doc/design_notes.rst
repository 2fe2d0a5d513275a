Design notes
============

Each entry is a failure met while designing, with its cause and its fix.
Figures are from schematic runs through ``signoff sim`` unless an entry says
otherwise.

Pixel and column load
---------------------

Floating diffusion above its reset level after power-up
   With RST low through the supply ramp, coupling through the source
   follower lifted FD above vpix, so the first soft reset did nothing. The
   benches hold RST at vpix through the ramp and release it 1 us after.

Reset level depends on the previous signal
   The source follower's gate-source capacitance dominated FD. A reset after
   a low column lets the column's late rise couple FD above the soft-reset
   limit, which RST cannot pull down, so the column's reset level ranges from
   1.09 V to 1.89 V at ss_cold (``pixel_headroom``, ``col_rereset``). CDS
   removes it. The channel benches therefore read FD at every cycle's
   sampling edge and set the photodiode level from it, and headroom is judged
   on the lower, unbootstrapped reset.

Small source follower
   A 2u/1u follower left FD with a few fF, so RST feedthrough reached
   0.22 V and the ss_cold reset fell to 0.88 V. The follower was made
   20u/2u until FD got a capacitor of its own.

Wide reset transistor
   A 4u/2u RST gave a 1.014 V column reset at ss_cold and 480 ns settling,
   against 1.092 V and 336 ns for 1u/1u. Feedthrough grows with width and a
   longer gate raises the threshold, so RST stayed 1u/1u. With C1 on FD it
   is 0.3u/0.5u, and the ss_cold reset is 1.136 V with 36 mV feedthrough.

Soft NMOS unit
   A 2 um long unit lost 3.7 % of its current with the column at 0.3 V. The
   8u/4u unit halves that; the sink carries 7.8 uA to 7.9 uA there.

Follower gate dominating the floating diffusion
   The 20u/2u follower made FD about 44 fF, mostly its own gate, which is
   3.5 uV per electron, and its gate-source capacitance dragged FD after the
   falling column. FD fell another 37 mV over 1.35 us after TX, and the column
   and OUT settled with a time constant near 0.15 us at ss_hot
   (``settling_gain8`` 1.23 us). The pixel now fits a 6.0 um pitch with a
   2u/0.5u follower, and its FD capacitance is set by a cap_cmim.

TX kick with the smallest MIM
   With 0.3u/0.5u RST and TX, a 1u/0.5u follower and the smallest legal MIM
   (1.14 um x 1.145 um, 2.1 fF), FD held about 3.9 fF and the TX edge lifted
   the column by 75 mV at tt (``pixel_tx_kick``, limit 50 mV). The worst
   pulse is the dark one after the second reset, where FD sits too high for
   TX to clamp it. The kick is the TX overlap over the FD capacitance, and TX
   is already at the kit's narrowest width, so C1 grew. A 1.65 um square left
   49.7 mV at ff_cold, and a 1.75 um square (4.9 fF, FD 6.55 fF at ff_cold)
   gives 46.3 mV there while the conversion gain stays above 21 uV per
   electron at ss.

Column tail through the follower and the select device
   With the 1u/0.5u follower, a 1u/0.45u select device and the 8 uA sink, the
   column alone took 1.03 us at ss_hot to enter its 0.125 mV band and
   ``settle8_us`` was 1.10 us. FD had settled by then (its error a seventh of
   the column's), so the tail was the column's own source resistance, the
   follower's 1/gm and the select device's channel in series, against
   3.5 pF, which the amplifier's slewing disturbs through C_S. A 2u/0.5u
   follower, a 2u/0.45u select device and a 12 uA sink of twelve units take
   the column to 0.75 us and ``settle8_us`` to 0.77 us there.

Photodiode memory with a small floating diffusion
   Between transfers the bench photodiode node kept the level of the last
   signal, and the next transfer shared it with FD. Against 44 fF its 2 fF
   gave back 4 % of the previous signal. Against 7 fF the share is 22 %, so
   the gain bench's 0.03 V level came out at 0.134 V and its gain-2 full
   scale at 0.537 V at ss_cold (``column_fullscale_gain2``). The channel
   benches now pull the photodiode node to FD while TX is low, as a pinned
   photodiode emptied by every transfer would be, and their calibration
   currents are a sixth of the old ones.

Bias bank
---------

Reference diode sharing a node with VBN
   A plain reference diode put IREF and VBN on one net, and cascoding the
   VBP feed from VBNC made a loop with a zero-current state. A stacked
   reference diode gives the inner mirrors VBN across their lower devices and
   no loop.

Op-amps
-------

DC closure of A2's open loop
   A 1 TOhm DC path failed to converge at ss_cold. The block bench closes the
   loop at DC with a 1 GH inductor and 1 F instead.

A2 common-mode error
   With a 2u/2u mirror the diode gate sat 0.22 V above the second stage's
   gate, which left the input device 0.12 V of source-drain voltage at
   ff_hot and an 8 % follower error, and gain-2 peaking reached 1.2 dB
   (scratch run with an ideal capacitor network). A 10u/1u mirror matches
   the gates, and the follower error is within 0.1 %.

Kick on VBP
   A2's 40-unit load coupled the output slew onto VBP and left a slow tail
   at 0.1 %, so a composite step took 806 ns at ff_hot. A 2 pF cap_cmim
   from VBP to VDD inside A2 removes it.

Nulling resistor against temperature
   rppd does not track 1/gm of the second stage, which rises about 30 % hot.
   A resistor large enough for the reset loop at ff_hot adds a left-half-plane
   zero near 20 MHz to the amplify response, so A1 uses 5.5 kOhm and its
   second pole is measured apart from the switch's.

Charge on the summing node
--------------------------

The held output at gain 8 sat 5 mV to 10.5 mV above its ideal value over
the corners and moved 4.75 mV at tt between 3.0 V and 3.6 V. The figures
below are the held output's error from VOB + 8 (V_reset - V_signal) at 3.0 V
and 3.6 V, from scratch copies of the supply bench with the pixel of that
time, through ``signoff sim`` on the schematic. Dark runs had no
photocurrent, so their column difference is the transfer gate's own.

Attempt 1, the old switch and its dummy
   A 2u/0.45u switch driven by P1E (0 V to VDD) with a 1u dummy on P1EB gave
   +7.3 mV and +12.1 mV at tt. Without the dummy it gave +43.2 mV and
   +58.0 mV, about 11 fC on SUM. Both terms follow VDD with different
   intercepts, because the dummy's edge arrives while the switch still
   conducts, so no dummy width nulls both the offset and the slope.

Attempt 2, a wider dummy
   A 1.5u dummy held the slope at tt (-11.0 mV and -11.4 mV), but the shift
   was 3.5 mV at ss_hot and 4.2 mV at ff_hot. Rejected.

Attempt 3, a gate level that does not follow VDD
   A local inverter puts the switch's gate high level on GHIGH, two stacked
   0.5u/4u diodes fed by one 1 uA bias unit (2.10 V to 2.38 V over the
   corners, within 2 mV over 3.0 V to 3.6 V), and a second inverter turns the
   dummy on from the switch's own gate once that is low. The shift stayed:
   in the dark 3.4 mV at tt and 7.5 mV at ss_hot. The driver's pull-down
   still followed VDD through its P1EB gate, so the switch's falling edge,
   and with it the split of the channel charge between SUM and OUT1, did.

Attempt 4, a starved falling edge
   The driver's pull-down is starved by a mirror of the diode stack (8 uA),
   so the edge is the same at any VDD. The dark shift fell to 0.36 mV at tt,
   0.15 mV at ss_hot and 0.45 mV at ff_hot. The dummy was then sized on the
   held offset: 2.0u gave +4.0 mV at tt and +7.3 mV at ss_cold, 2.6u gave
   -4.0 mV and -0.2 mV, and 2.3u is kept. The switch is 4u/0.45u, because
   its overdrive is now about 1 V, and measures 2.23 kOhm at worst
   (``switch_ron``, ff_hot). In the last whole sign-off run, with the new
   pixel and the core extracted, the shift is 1.08 mV at worst (tt) and
   0.32 mV to 0.70 mV at the other corners, the dark offset at gain 8 is
   1.6 mV to 2.4 mV, and its sigma over 20 mismatch samples is 0.28 mV.

Corner crossings
----------------

Each block's shortest bench was run once outside CI at the crossings that
the specification's ranges allow, through a scratch configuration (``signoff
run --only spec`` with the project's block rows, schematics): ss at -40 C
with VDD at 3.6 V (ss_cold_36), ff at 105 C with VDD at 3.0 V (ff_hot_30),
and the passives against the transistors, ss at 105 C and 3.0 V with res and
cap at bcs (ss_passive_bcs) and ff at -40 C and 3.6 V with res and cap at
wcs (ff_passive_wcs). vpix was 3.2 V at ss and 3.4 V at ff. No block stopped
working and no row was missed, except the divider's parasitic, which misses
its 30 fF at every corner and stands on the pending list. Worst figure over
the four crossings:

.. list-table::
   :header-rows: 1

   * - bench, row
     - limit
     - worst
     - where
   * - ``pixel_headroom``, column swing
     - at least 0.6 V
     - 0.837 V
     - ss_passive_bcs
   * - ``pixel_headroom``, sink margin
     - at least 50 mV
     - 169 mV
     - ss_cold_36
   * - ``pixel_headroom``, TX kick
     - at most 50 mV
     - 43.3 mV
     - ff_hot_30
   * - ``pixel_headroom``, conversion gain at FD
     - at least 20 uV per electron
     - 21.2 uV per electron
     - ss_cold_36
   * - ``biasbank_op``, PMOS unit
     - 0.97 uA to 1.03 uA
     - 1.0015 uA
     - ff_hot_30
   * - ``ota_a1_ac``, DC gain / reset-loop margin
     - 72 dB / 45 deg
     - 79.8 dB / 69.1 deg
     - ff_hot_30 / ss_passive_bcs
   * - ``ota_a2_ac``, DC gain / margin into 1.7 pF
     - 60 dB / 45 deg
     - 68.2 dB / 71.1 deg
     - ff_hot_30 / ss_passive_bcs
   * - ``ota_a2_step``, slew
     - at least 10 V/us
     - 13.6 V/us
     - ff_passive_wcs
   * - ``clockgen_tran``, gaps P1E-P1, P1-P2, P2-P1E
     - at least 5 ns
     - 8.2 ns, 8.9 ns, 8.9 ns
     - ff_hot_30
   * - ``switch_ron``, SUM reset / CFB to OUT
     - 3500 Ohm / 1000 Ohm
     - 2240 Ohm / 763 Ohm
     - ff_hot_30 / ss_passive_bcs
   * - ``alpha_ratio``, X parasitic
     - at most 30 fF
     - 85.6 fF, missed
     - ff_passive_wcs
   * - ``adc_injection``, ``adc_injection_levels``, hold-step slope
     - at most 0.8 mV/V
     - 0.062 mV/V, 0.063 mV/V
     - ss_cold_36

The pixel and divider rows are from runs after the pixel and the divider's
plate estimates reached their present form. The op-amps' Miller and bias
capacitors were split afterwards into equal parallel units of the same value
(within 0.04 %); the other blocks have not changed since their runs.

Bench traps
-----------

Room in the operating point of the probed copy
   stab_op_outputs read 19.7 mV against its 20 mV at ff_hot, and 27.7 mV
   once the new reset switch had moved the dark offset of the clocked run.
   X leaks about 0.29 nA at ff_hot, and through the 100 MOhm DC path from
   OUT this held OUT 29 mV above X in the operating point, while the clocked
   OUT sits at VOB plus the held offset. X's path is now 30 MOhm, whose zero
   with C_alpha1 lies near 50 kHz, under the 100 kHz where peaking is read,
   and SUM's is 100 MOhm (corner with C_F near 6.4 kHz). The check stays at
   20 mV.

A measure named after a node
   In ngspice ``meas ... vbp`` replaced the vector of node ``vbp``, and later
   measures on ``v(vbp)`` failed. Measures have names of their own.

Parallel runs of one bench
   Two ``signoff sim`` runs of one bench share an output folder and collide;
   a run gets its own ``--out``.

Clock generator and switches
----------------------------

ADC hold step growing with the output
   The hold step's slope against output level was 1.04 mV/V at tt, above the
   0.8 mV/V budget, because the large CFB-to-OUT gate opened on the same P2
   edge as the ADC gate and kicked OUT while the ADC gate was still on. The
   feedback gate is now driven through two local inverters per phase and
   opens 0.2 ns to 0.4 ns after the ADC gate; the slope is 0.02 mV/V to
   0.07 mV/V.

Clock gaps near the floor
   The first RC delay gave 5.3 ns between phases at ff_cold. A longer rppd
   gives 7.1 ns there and at most 13.4 ns at ss_hot.

Channel benches
---------------

Photodiode held as a voltage
   The first photodiode model held its node at the level the charge would
   leave, through 100 kOhm. The transfer gate, with its gate at vpix, stops
   conducting near the floating diffusion's soft-reset level, so no column
   drop below about 0.1 V could be made, and after a large signal the
   bootstrapped reset level sat above the gate's cut-off and no transfer
   happened at all. The photodiode is now a photocurrent drawn during the
   transfer pulse, which moves a set charge whatever the reset level.

Photodiode node thrown low
   With only the gate's junction on the photodiode node, the transfer gate's
   falling edge threw the node to 0.4 V, and the gate then leaked the
   floating diffusion by 4 mV/us at ff_cold, so the output crept and
   settling failed. 2 fF of photodiode capacitance holds the node; more would
   take charge from the diffusion when a large signal leaves it below the
   cut-off.

Cold operating point of the static benches
   The clock generator's cross-coupled gates defeated every operating-point
   method (gmin and source stepping failed, and VDD was left at 0 V), so the
   first noise and loop-gain figures were computed on a dead circuit. The
   SUM check of the bench caught it. A nodeset on the generator's loop now
   gives a starting guess, and the supplies carry dc values for the static
   analyses.

Leakage through the DC paths
   At 105 C the divider's code switches leak about 64 pA from X. Through the
   planned 1 TOhm (and then 1 GOhm) path this moved OUT by 64 mV in the
   operating point while SUM still matched. X's path is 100 MOhm, SUM's
   1 GOhm, and the benches compare OUT and X as well as SUM.

Peaking read against the DC paths
   The closed-loop response at 1 kHz lies below the 640 Hz corner of the
   1 GOhm path with C_F, so peaking read against it showed 1 dB that was not
   there. Peaking is read from 100 kHz up.

Final value of a settling step
   A long amplify phase after a different history gives a column drop that
   differs by a fraction of a millivolt, eight times that at the output,
   which is more than the 1 mV band. The settle bench gives each judged
   step's own amplify phase the long length, so the final value comes from
   the same run and the same history as the step.

Supply shift against its budget
   The channel's own output shift from 3.0 V to 3.6 V is 4.8 mV at tt
   against a plan budget of 2 mV (limit 5 mV). The summing node's and the
   ADC gate's injected charges follow the gate drive, which is VDD. The first
   supply bench also compared a cycle that followed the calibration cycle
   with one that followed a like cycle, and the soft reset's memory moved the
   column difference by 0.9 %, which read as 13 mV. The bench now judges two
   cycles that each follow a like cycle, and removes the gain times the
   remaining change of the column difference (0.14 % at tt, from the sink's
   bias), so the figure is for a fixed column-line signal.

ngspice traps
   ``{param}`` is not expanded inside ``.control`` (``.csparam`` carries the
   timing there). A ``save`` line limits every later analysis, so the
   small-signal benches save everything. ``pulse`` ignores a pulse count, so
   patterns that stop are gated or written out. ``vector(n)`` counts from 0
   rather than holding zeros.

Layout
------

Figures in this section are from the extracted capacitor arrays (``signoff
extract`` on the scratch configuration of the two array cells, layout drawn
by ``make arrays``).

Kit MOS vias
   The kit's Magic MOS generator with its default vias drew Metal2 gate and
   source/drain pads that broke M2.b (0.15 um between the joined gate bar and
   the strips) and M2.d (gate pads under 0.144 um2). The switches are drawn
   with ``viasrc 0 viadrn 0 viagate 0``, the gates joined by the generator's
   Metal1 bar (``conn_gates 1 botc 0``), and the vias are drawn by the array
   script.

PMOS without a well tie
   The inverters' PMOS failed LU.a on their own. They sit in one well with an
   N+ tap strip under the VDD rail.

TopVia1 at a strap end
   A TopVia1 flush with the end of a TopMetal1 strap failed TV1.d (0.42 um
   enclosure). The strap runs 0.5 um past the via.

Magic in batch
   An error in a batch script ends Magic with status 0. The driver catches
   every error and exits 1.

Couplings on the alpha array's nets
   The first cut had bottom-plate tracks 0.4 um apart and channel buses 0.5 um
   apart, and the X and OUT2 buses ran side by side above the switches. It
   extracted 13.9 fF from OUT2 to BOTTOM1, 26 fF from BOTTOM4 to BOTTOM8 and
   4.6 fF from X to OUT2, where an off group's plate (at X) adds to alpha1 or
   to X's load. The groups were placed again so that a column needs at most
   two tracks, 2 um apart, each alpha1 unit sits in a corner among VSS plates
   with a route of its own, OUT2 leads the channel behind a grounded shield,
   and the bottom-plate and OUT2 buses run under the switches, 2 um away from
   X. OUT2 to each bottom plate is now 0.16 fF to 0.46 fF and X to OUT2
   2.0 fF, of which 1.07 fF is the two units' own fringe.

X's load from the units themselves
   Magic gives each 5.72 um unit 0.76 fF from its top plate to the substrate
   and 0.53 fF from top to bottom plate outside the device, and the M5
   bottom-plate margin changes the first little (0.66 fF at 2.5 um). The 34
   units on X thus put about 26 fF on X before any wire, and X extracts
   36.6 fF to VSS. The gain array's units give 1.78 fF each to SUM, which
   extracts 21.4 fF to VSS against the schematic's 15 fF estimate.

rppd without EXTBlock
   Magic writes no EXTBlock (111/0) over an rppd, so the deck saw no
   resistor in A2's first cut. Each op-amp cell carries the block as a
   ``MASKHINTS_EXTBLOCK`` property, 0.2 um beyond the resistor's poly. In
   this Magic the property's values are read in microns, not internal units.

Thick-oxide marker between unlike devices
   In sum_reset a 1 um and a 0.3 um PMOS 1.4 um apart failed TGO.f, because
   the generated ThickGateOx bridged the gap only beside the narrow device.
   Devices of unlike width stand 1.6 um apart, so that the marker does not
   bridge. The input pair's equal halves stand 1.2 um apart and merge.

Rails reached from another row
   The tail source's drains land on the cascode's source rail, and the
   cascode's drains on the pair's tail rail. In A2 the cascode is wider than
   the pair, and three of its drains landed beside the tail rail, which LVS
   reported as unmatched nets. Such a rail now runs under every riser that
   lands on it.

Risers crossing in a shared channel
   The pair (from above) and the NMOS mirror (from below) first shared the
   mirror and first buses, so a riser of one met a riser of the other at the
   same x. The layout script's own Metal2 spacing check stopped it before
   DRC. Each row now has its own pair of buses, joined on Metal4 beside the
   pair.

Miller capacitor straps
   Joining every Miller unit to the first drew a diagonal Metal5 strap that
   missed the opposite unit's plate. Units are joined to their row and
   column neighbours only.

Capacitors over 30 um
   Magic's cap_cmim generator draws at most 30 um a side. A1's Miller
   capacitor is four 19.37 um units and A2's CBIAS three 21.05 um units,
   repeated in the schematics, within 0.04 % of the single devices with the
   40 aF/um perimeter term.

Op-amp wiring loads
   Extracted wiring capacitance of the op-amp cells (``signoff extract`` on
   the scratch configuration of the three cells, layout drawn by ``make
   opamps``) against the schematics' estimates, in fF. The total counts
   every coupling of the net, to VSS and to other nets. The tail well's
   junction to the substrate is not in the extraction.

   =====  =========  =========  =========  =========  ========
   net    A1 to VSS  A1 total   A2 to VSS  A2 total   estimate
   =====  =========  =========  =========  =========  ========
   OUT    25.9       43.8       14.9       34.5       20
   first  10.9       23.9       8.0        18.6       10
   tail   0.5        13.3       2.0        15.6       10
   INN    0.7        7.5        0.8        6.7
   =====  =========  =========  =========  =========  ========

   INN has no extracted coupling to OUT in either op-amp. In sum_reset SUM
   extracts 1.2 fF to VSS and 1.9 fF in total.

SUM stack against its shields
   The first core had the grounded TopMetal2 shields 4.0 um off the SUM
   track's centre, which left 1.9 um between a shield and the 2.2 um via
   stack where SUM drops to Metal3 (TM2.b asks 2 um). The shields sit
   4.5 um off the centre and overlap the gain array's own shields.

Divider node X on the drawn core
   The plan held X's parasitic to 30 fF. On the extracted core it is 77 fF
   to 132 fF depending on the code (``core_divider``, every corner): 40 fF of
   X's wiring and top plates, and 1.8 fF a half-unit of Metal5 bottom plate
   to the substrate for every group that is off. Two placements of the
   alpha array were extracted (the first, and one regrouped so that each
   column needs at most two bottom-plate tracks), and single units were
   extracted with a 2.5 um Metal5 margin (0.66 fF a unit) and with the
   TopMetal1 coverage halved (0.57 fF a unit). None comes near 30 fF,
   because most of it is the units' own plates.
   The codes were restated from the extracted ratio (``doc/alpha.rst``):
   code 3 at gain 8 had Q 0.84 and code 1 at gain 2 Q 1.0, and the probed
   stab bench read 1.62 dB of gain-2 peaking at tt and 2.4 dB at ff_hot with
   code 1. Codes 2 and 0 give 0.30 dB and 0.67 dB there.

Stability at full-scale output
   A scratch copy of the ``stab`` bench with a 2.0 V source in the X path
   holds OUT at 2.50 V in the operating point, where A2's output device has
   the least room. At ss_hot (VDD 3.0 V) the composite margins are 64 deg at
   gain 8 and 57 deg at gain 2, with 0 dB and 0.26 dB of peaking; at ff_cold
   they are 63 deg and 56 deg, with 0.04 dB and 0.41 dB (probed copy with the
   extracted loads, through ``signoff sim``).

Divider groups selected on X
----------------------------

The drawn divider shorts an off group's bottom plate to X, so every off
group's Metal5 plate hangs on X (design review RV-10). Three schematic
attempts selected each binary group on its X side instead. Each group's top
plates were joined on a node of their own (TOP1 to TOP8) and switched to X by
an NMOS driven by the code bit, with the drain (the shared inner diffusion)
on X, and every group's bottom plate was tied to VSS. The ground and short
switches and the code inverters were removed, while C_alpha1, the fixed pair
and the reset switch stayed, with the reset dummy in the first two attempts.
The top plates' loads came from a
Magic extraction of a scratch 5 by 5 block of half-units at the array's
pitch with the bottom plates grounded. It gave 1.37 fF a half-unit from the
top plate to its own bottom plate and the substrate with a TopMetal2 strip
over each column, and 1.19 fF with a TopMetal1 strip, in line with the
0.76 fF and 0.53 fF a unit found on the drawn array. Each group's track out
of the array was estimated at 2 fF a column plus 1.5 fF of bus, and the
couplings at 0.16 fF for each pair of neighbouring units of two nets and
0.2 fF from each top node to X and to OUT2. The switches' on-resistance came
from a scratch ngspice deck of one 1u/0.45u switch (two fingers) with its
gate at VDD: 2.25 kOhm at ss_cold and 4.14 kOhm at ss_hot with X at 1.1 V.
Each attempt was measured with ``signoff sim signoff/hazel_column.toml
alpha_ratio --corner CORNER`` on the schematic (a bench since replaced by
``core_divider``, which reads X against the drawn plates).

Attempt 1, switches for 300 MHz at ss_cold
   Switches of 0.6u, 1.2u, 2.4u and 4.8u (two fingers, four for group 8)
   for groups 1, 2, 4 and 8 put each group's pole near 420 MHz at ss_cold
   and 230 MHz at ss_hot. Code 0 read 13.5 fF to 13.7 fF and 1 + alpha 2.22 to
   2.26, but the worst code became 15 with 82 fF to 91 fF. Every group that
   is on brings its top plates, its track and its switch's channel to X.

Attempt 2, switches of half the width
   0.3u (one finger), 0.6u, 1.2u and 2.4u move the poles near 210 MHz at
   ss_cold and 115 MHz at ss_hot, still above the loop's 30 MHz. Code 0 fell
   to 11.7 fF and code 15 to 69 fF to 78 fF.

Attempt 3, no dummy on X and top plates on TopMetal1
   On attempt 2's switches, the reset dummy, whose channel sits on X through
   the whole amplify phase, was removed, and the top plates were estimated
   for TopMetal1 joins (1.19 fF a half-unit). Code 0 read 4.9 fF to
   5.3 fF (1 + alpha 2.14 to 2.17) and code 3 22.8 fF to 26.5 fF, but code 7
   read 36.7 fF to 42.6 fF and code 15 57 fF to 66 fF.

.. list-table:: X parasitic from ``alpha_ratio`` (fF), code 0 and the worst code (15)
   :header-rows: 1

   * - corner
     - attempt 1
     - attempt 2
     - attempt 3
   * - tt
     - 13.6 / 86.6
     - 11.7 / 73.5
     - 5.1 / 61.5
   * - ss_hot
     - 13.7 / 91.0
     - 11.8 / 78.3
     - 5.3 / 65.9
   * - ss_cold
     - 13.6 / 91.0
     - 11.7 / 78.2
     - 5.2 / 65.8
   * - ff_hot
     - 13.6 / 82.3
     - 11.7 / 68.8
     - 5.0 / 57.3
   * - ff_cold
     - 13.5 / 82.2
     - 11.7 / 68.8
     - 4.9 / 57.2

Selection on X moves the worst case from code 0 to code 15, where every
group's top plates sit on X. Without any track, attempt 3 would still read
about 31 fF to 39 fF at code 15, because the 30 switched half-units alone carry
about 36 fF of top-plate load.

Attempt 4, drawn and extracted
   The divider was redrawn with each group selected at its top plates (select
   switches of 0.8u to 6.4u, rest switches to VSS, the reset dummy kept) and
   measured on the extracted core with ``core_divider``, against the drawn
   plates read from the netlist. Three arrangements were extracted. The
   first kept the old column patterns with TopMetal2 tracks and read 36.5 fF
   of wiring on X, 9.6 fF of it in one drop from the north-east corner. X's
   four plates were then moved to the array's centre (30.2 fF), and the
   group tracks were moved to Metal5 in the gaps between grounded bottom
   plates (28.3 fF), which is drawn. X then carries 39.5 fF to 40.2 fF at
   code 0 and 144.3 fF to 146.0 fF at code 15 over the five corners. Each
   group's track and bus add 13 fF to 16 fF whatever its size, so group 1
   brings 19 fF to X and group 8 51 fF.

The 30 fF row cannot be held at every code with this unit and plate, because
every selected half-unit's top plate and its group's track and bus stay on X.
The row ``divider_x_parasitic`` is out of reach with these four records. The
trim of C_alpha1 and the fixed pair takes the load into the ratio, so every
code's 1 + alpha lies within 3.9 % of 2 + code (``doc/alpha.rst``).

First cut of the trimmed divider
--------------------------------

The first cut of the top-plate divider drew C_alpha1 at 5.84 um and the fixed
pair at 4.96 um from schematic estimates of X's load. On the extracted core it
read 1 + alpha = 2.08 at code 0 and 17.07 at code 15, a worst error of 6.9 %
against 2 + code at tt, because the group wiring was three times the
estimate. A minimax fit of the 16 extracted ratios against C_alpha1's and the
fixed pair's capacitance gave 5.89 um and 4.55 um, and the worst error fell to
2.2 % at tt and 3.9 % over the corners. The group plate estimates in the alpha
array's schematic were set to the extracted 17.8 fF to 36.6 fF at the same
time.

The divider testbench first stopped at code 0 with "X follows OUT", because
its check against a schematic core took a ratio above 0.5 for X tracking OUT.
Code 0 now reads 0.51, so the check takes 0.9, which only a schematic core
(ratio 1) exceeds.

Gain-2 peaking at code 1
------------------------

At code 1 the gain-2 loop peaked by 0.13 dB at tt and 0.40 dB at ff_hot with
the first-cut op-amps, over the aim of 0.1 dB and 0.3 dB, while A1's second
pole lies near the gain-2 crossing. A2's Miller capacitor and A1's nulling
resistor were varied, each run measured with ``stab`` at tt and ff_hot (leaf
schematics with the extracted core's loads) and ``settle`` at ss_hot on the
extracted core, against the 0.83 us gain-8 settling of the landed channel.

.. list-table::
   :header-rows: 1

   * - A2 CMILLER side (um)
     - A1 RZERO length (um)
     - gain-2 peaking, tt / ff_hot (dB)
     - gain-8 peaking, tt / ff_hot (dB)
     - gain-8 settling, ss_hot (us)
   * - 19.5
     - 10.5
     - 0.131 / 0.395
     - 0.004 / 0.062
     - 0.834
   * - 18.5
     - 10.5
     - 0.025 / 0.204
     - 0 / 0
     - 0.870
   * - 19.0
     - 10.5
     - 0.071 / 0.292
     - 0 / 0.013
     - 0.853
   * - 19.5
     - 12
     - 0.038 / 0.251
     - 0 / 0.022
     - 0.844
   * - 19.5
     - 14
     - 0 / 0.107
     - 0 / 0
     - 0.859
   * - 19.5, gain 8 at code 4
     - 14
     - 0 / 0.107
     - 0.176 / 0.355
     - 0.721
   * - 20.5
     - 14
     - 0.031 / 0.257
     - 0 / 0.070
     - 0.815
   * - 21.5
     - 14
     - 0.128 / 0.438
     - 0.078 / 0.198
     - 0.754

A smaller Miller capacitor in A2 damps both ranges and slows the gain-8
settling, which is fastest near a Q of 0.7. The longer nulling resistor damps
gain 2 more than gain 8, and a larger Miller capacitor then raises both Qs
again. A1's resistor of 14 um with A2's capacitor of 20.5 um (0.63 pF) meets
both aims and is drawn. A2 keeps 74 deg of margin at unity gain into 1.7 pF at
ff_hot and slews at 12.4 V/us at ss_hot. The planted fault on A2's Miller
capacitor follows the new size.

Phase margin read past a full turn
----------------------------------

The op-amp block testbenches took each margin as 180 deg plus the loop's
continuous phase at unity gain, which ngspice does not keep within one turn.
With A2's Miller capacitor at a quarter of its size (the planted fault
``ota_a2_miller``) the reset loop's margin printed 400.3 deg at tt and
393.3 deg at ff_cold, so a loop with too little margin could pass
``a1_reset_margin_block``. Every margin in ``ota_a1_ac`` and ``ota_a2_ac`` now
brings the phase into one turn first. The same faulty A2 now reads 40.3 deg
in its reset loop and 28.8 deg at unity gain into 1.7 pF at tt, and the
margins of the real op-amps are unchanged (91.3, 73.1, 79.2 and 90.8 deg at
tt).

Supply shift rounded by the printed digits
------------------------------------------

The supply testbench echoed each measure with six significant digits, so each
column level was known to 10 uV. The row's figure removes eight times the
change of the column difference, which left it uncertain by about 0.17 mV
(1.08 mV at tt). The testbench now prints the seven digits that each measure
keeps. At tt the figure reads 1.094 mV, and 0.27 mV to 0.71 mV at the other
corners (``signoff sim signoff/hazel_column.toml supply`` at the five
corners).

CI time
-------

A clean-clone run of ``.ci/run`` took 64 minutes on 8 cores and 485
CPU-minutes. Every channel transient ran ``tran 1n``, which in ngspice also
caps the step at 1 ns, and ``settle`` ran its transient three times. The
benches below were made faster without a change of row, sample count,
corner or limit.

The table gives each bench's CPU time. Before is the clean-clone figure
where one was split out, and otherwise an estimate from one tt run on this
machine times the bench's runs in CI. The tt columns are user and system
time of one ``signoff sim`` run at tt with one job. After is from the
clean-clone run of ``.ci/run`` with an empty HOME on 2026-12-25, with the
redrawn divider and the stated codes 3 and 1. Its split by bench was taken
by reading every simulator process's CPU time once a second, so a run
shorter than a second is missed. The rest of the 66.0 CPU-minutes (about
5 minutes) is signoff itself, the unit tests, the netlists and the
extraction.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - before, CPU min
     - tt run before, s
     - tt run after, s
     - after, clean clone, CPU min
   * - ``settle``
     - 10
     - 129
     - 286
     - 30.6
     - 4.3
   * - ``gain`` and ``core_gain``
     - 28
     - 110
     - 100
     - 33.2
     - 14.3
   * - ``inl``
     - 6
     - 65
     - 263
     - 88.6
     - 7.3
   * - ``model``
     - 5
     - 46
     - 198
     - 115
     - 7.8
   * - ``pins``
     - 5
     - 31
     - 134
     - 39.3
     - 3.2
   * - ``supply``
     - 5
     - 8.3 (estimate)
     - 99
     - 92 (ss_cold)
     - 7.4
   * - ``func``
     - 5
     - 7.1 (estimate)
     - 85
     - 25.0
     - 1.8
   * - ``adc_injection_levels``
     - 5
     - 4.0 (estimate)
     - 48
     - 17.9
     - 1.4
   * - every other bench
     - 73
     - 14.3 (estimate)
     - 
     - 
     - 13.5

The clean-clone run took 9 minutes 0 seconds on 8 cores and 66.0
CPU-minutes (``hazel_column`` 8 min 15 s, ``hazel_core`` 37 s, as
``.ci/run`` prints them), against 64 minutes and 485 CPU-minutes before. On
2 cores the same work comes to about 33 minutes if the runs share the cores
evenly. In the run, ``step`` (4.7 CPU-minutes) and ``supply`` (7.4) keep
their 1 ns cap, for the reasons below.

With every block drawn, the clean-clone run of ``.ci/run`` with an empty
HOME on 2026-12-25 took 10 minutes 28 seconds on 8 cores and 77.5
CPU-minutes (``hazel_column`` 9 min 28 s, ``hazel_core`` 49 s, as
``.ci/run`` prints them). On 2 cores that is about 39 minutes if the runs
share the cores evenly. The split by bench was read from every simulator
process's CPU time every 3 seconds, so runs shorter than that are missed
(shown as 0.0), and 72.2 of the 77.5 CPU-minutes were seen this way:

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - CPU min
   * - ``gain``
     - 25
     - 14.6
   * - ``model``
     - 5
     - 9.2
   * - ``supply``
     - 5
     - 9.0
   * - ``inl``
     - 6
     - 8.3
   * - ``step``
     - 5
     - 5.3
   * - ``settle``
     - 10
     - 4.5
   * - ``pins``
     - 5
     - 3.6
   * - ``stab``
     - 5
     - 2.9
   * - ``func``
     - 5
     - 1.9
   * - ``core_divider``
     - 5
     - 1.9
   * - ``core_gain`` (hazel_core)
     - 3
     - 1.7
   * - ``adc_injection_levels``
     - 5
     - 1.5
   * - ``pixel_headroom``
     - 5
     - 1.4
   * - ``clockgen_tran``, both configurations
     - 8
     - 1.9
   * - ``adc_injection``
     - 5
     - 0.9
   * - ``noise``
     - 3
     - 0.9
   * - ``switch_ron``
     - 5
     - 0.7
   * - ``ota_a2_step``
     - 5
     - 0.5
   * - ``adc_hold`` (hazel_core)
     - 3
     - 0.1
   * - ``biasbank_op``, ``ota_a1_ac``, ``ota_a2_ac``, ``ota_a1_noise``, ``pixel_gain``, ``sink_current``, ``bank_out``, the planted faults' reruns
     - 
     - 0.0 each as sampled
   * - simulator processes ended before they were read
     - 
     - 1.5

The rest (about 5 minutes) is signoff itself, the unit tests, Magic, the
netlists and the extraction. Against the run before the blocks were drawn
(66.0 CPU-minutes), the extracted pixel, switch cell, clock generator and
bias bank add about 11 CPU-minutes, spread over the channel benches (about
1.5 CPU-minutes each in ``gain``, ``model`` and ``supply``, 1 in ``inl``),
and the four new block benches of hazel_core add under one.

Step limit
   The channel benches (``func``, ``pins``, ``settle``, ``inl``) and
   ``adc_injection_levels`` keep their 1 ns print step and cap the step at
   10 ns, ``gain`` at 5 ns, and ``supply`` keeps its 1 ns cap (Column level
   between the supply bench's cycles). Every clock, reset, transfer,
   photocurrent and supply corner is a breakpoint, where ngspice restarts
   with a short step, and between them the step follows the truncation error
   (gear, reltol 1e-4). The rows compare levels within one run, so they hold
   while the absolute levels move by up to 1.8 mV on the column and 11 mV at
   the output. ``gain`` has the finer cap because column_fullscale_gain2
   judges the column level itself, which a 10 ns cap moved from 0.6261 V to
   0.6229 V at ff_cold, more than a tenth of its margin. ``step`` keeps its
   1 ns cap, because with 10 ns its gain-2 overshoot at ff_hot read 1.54 %
   in place of 0.06 %, and its gain-8 overshoot there fell to -0.001 %,
   which its lone maximum would fail.

Photocurrent breakpoints
   ngspice sets a PWL source's next breakpoint only when it reaches the
   corner before it. The channel benches wrote the photocurrent pulses from
   cycle 1 on at the calibration pause, so those pulses had no breakpoints
   and only the 1 ns cap kept their charge close. With a 10 ns cap the
   column levels then moved by up to 4.5 mV. Every pulse is now laid out
   before the run, and the pause sets its current only. With the old 1 ns
   cap this alone moved ``func`` by at most 0.0025 % of full scale.

One settle run
   ``settle`` ran its transient once for the judged steps and twice more
   with cycle 2's and then cycle 4's amplify phase 6 us long for each step's
   final value. It now runs once with both long phases. Up to where P2 would
   fall after a normal phase, the run is the same as a normal one, so the
   judged window closes there, at the late P2 edge less the added 4.445 us.
   Step 4 now follows a long cycle 2, and its final value comes from the
   same run, so it still has the step's own history. ``p2_rise_4`` and
   ``p2_fall_4`` read 4.445 us later for that reason.

Saved nodes
   FD and the photodiode node were saved by five channel benches and read by
   none, and ``settle`` also saved SAMPLE and VOB. They are no longer saved.

The rows' figures below come from ``signoff sim`` at tt and at the corner
where each bench's tightest row has the least margin. ``core_gain8_error``
runs the gain deck on the same extracted core and reads as gain8_error at
its corners. No row's figure moved by a tenth of its margin.

.. list-table::
   :header-rows: 1

   * - row
     - where
     - before
     - after
     - a tenth of the margin
   * - function_typical, function_corners
     - tt
     - 0.08675 %
     - 0.0848 %
     - 0.091 %
   * - function_corners
     - ss_cold
     - 0.1224 %
     - 0.1204 %
     - 0.088 %
   * - supply_current
     - tt
     - 99.83 uA
     - 99.83 uA
     - 5.0 uA
   * - pin_change_window
     - tt
     - 0.08925 %
     - 0.0878 %
     - 0.091 %
   * - pin_change_window
     - ss_cold
     - 0.1239 %
     - 0.1229 %
     - 0.088 %
   * - gain2_error
     - tt
     - -0.02865 %
     - -0.03106 %
     - 0.047 %
   * - gain2_error
     - ss_cold
     - -0.03280 %
     - -0.03141 %
     - 0.047 %
   * - gain8_error, core_gain8_error
     - tt
     - 0.02598 %
     - 0.02607 %
     - 0.047 %
   * - gain8_error
     - ss_cold
     - -0.00658 %
     - -0.00630 %
     - 0.049 %
   * - core_gain8_error
     - ss_hot
     - -0.01783 %
     - -0.02273 %
     - 0.048 %
   * - core_gain8_error
     - ff_cold
     - 0.03843 %
     - 0.03668 %
     - 0.046 %
   * - gain2_error_mismatch
     - tt, 20 samples
     - -0.1133 % to 0.0898 %
     - -0.1117 % to 0.0902 %
     - 0.039 %
   * - gain8_error_mismatch
     - tt, 20 samples
     - -0.1315 % to 0.1468 %
     - -0.1317 % to 0.1442 %
     - 0.035 %
   * - offset_sigma_gain8 (stretch)
     - tt, 20 samples
     - 0.281 mV
     - 0.285 mV
     - 0.072 mV
   * - column_fullscale_gain2
     - tt
     - 0.6273 V
     - 0.6268 V
     - 2.7 mV
   * - column_fullscale_gain2
     - ss_cold
     - 0.6258 V
     - 0.6253 V
     - 2.6 mV
   * - column_fullscale_gain2
     - ff_cold
     - 0.6261 V
     - 0.6250 V
     - 2.6 mV
   * - column_sink_saturated_gain2
     - tt
     - 583.0 mV
     - 583.6 mV
     - 53 mV
   * - column_sink_saturated_gain2
     - ss_cold
     - 375.3 mV
     - 375.9 mV
     - 33 mV
   * - settling_gain8
     - tt
     - 0.6236 us
     - 0.6172 us
     - 0.088 us
   * - settling_gain8
     - ss_hot
     - 0.8273 us
     - 0.8270 us
     - 0.067 us
   * - settling_gain8_125c (stretch)
     - tt
     - 0.8119 us
     - 0.8066 us
     - 0.069 us
   * - settling_gain8_125c (stretch)
     - ss_hot
     - 0.8894 us
     - 0.8882 us
     - 0.061 us
   * - inl_gain8
     - tt, -40 C and 105 C
     - 0.00856 %, 0.00784 %
     - 0.00994 %, 0.00826 %
     - 0.019 %
   * - inl_gain8
     - ss_cold, -40 C and 105 C
     - 0.00891 %, 0.02278 %
     - 0.00886 %, 0.02498 %
     - 0.018 %
   * - supply_shift_gain8
     - tt
     - 1.094 mV
     - 1.149 mV
     - 0.39 mV
   * - model_gain8_agreement
     - tt
     - 0.0659 %
     - 0.0660 %
     - 0.023 %
   * - model_gain8_agreement
     - ff_cold
     - 0.0715 %
     - 0.0699 %
     - 0.023 %
   * - model_ramp_inl_gain8, model_ramp_inl_gain2
     - tt
     - 0.000546 %, 0.000363 %
     - 0.000548 %, 0.000364 %
     - 0.020 %
   * - model_ramp_inl_gain8, model_ramp_inl_gain2
     - ff_cold
     - 0.000637 %, 0.000418 %
     - 0.000636 %, 0.000418 %
     - 0.020 %
   * - adc_injection_slope_levels
     - tt
     - 0.04473 mV/V
     - 0.04473 mV/V
     - 0.076 mV/V
   * - adc_injection_slope_levels
     - ff_cold
     - 0.07169 mV/V
     - 0.07171 mV/V
     - 0.073 mV/V

Figures without a row moved with the absolute levels, and
``column_v_per_ua`` by up to 0.84 %. Each sample's gain error moved by at
most 0.011 %.

Between the landed channel's results and the clean-clone run above, the
divider, the stated codes, A1's nulling resistor and A2's Miller capacitor
changed as well, so some figures moved by more than a tenth of their margin
for those reasons and not for the benches. At ff_hot the gain-2 peaking fell
from 0.67 dB to 0.26 dB, the composite margins rose from 61 and 51 deg to 62
and 55 deg, and ``stab_op_outputs`` fell from 6.1 mV to 4.0 mV, with the new
codes. A1's reset-loop margin in its block bench rose by about 5 deg with the
longer nulling resistor. A2's slew fell from 13.5 V/us to 12.4 V/us at ss_hot
with the larger Miller capacitor. The divider rows follow the redrawn divider
(``doc/alpha.rst``). ``supply_shift_gain8`` at ss_hot moved from 0.265 mV to
0.799 mV, more than a tenth of its 4.7 mV margin. The landed circuit with the
new supply bench reads 0.258 mV there, so the move comes with the divider,
the codes and the op-amp changes; which of them causes it was not run.

Column level between the supply bench's cycles
----------------------------------------------

With the step capped at 10 ns, the supply bench's held output moved by up to
7.4 mV between its two judged cycles as run (ss_cold), where the landed bench
read 1.2 mV at worst. The column difference itself differed between the
cycles by up to 0.9 mV, also at a constant VDD, and the gain of 8 carried it
to the output. The row's figure, the shift for a fixed column signal,
subtracts the column's move and stayed at 0.57 mV to 0.75 mV at ss_cold for
every cap tried, against 5 mV. The as-run figure read 6.1 mV with a 5 ns cap,
4.8 mV with 2 ns and 1.03 mV with 1 ns, so the supply bench keeps the 1 ns
cap, with the photocurrent pulses laid out before the run. It costs about
1.5 CPU-minutes a corner.

Drawn channel blocks
--------------------

The pixel, column load, bias bank, clock generator and CDS switch cell are
drawn with the core's Magic helpers (``layout/pixel.tcl``, ``bias.tcl``,
``clocks.tcl`` and ``switches.tcl``). Figures in this section are from
``signoff sim`` with every block extracted unless an entry says otherwise.

Probes inside drawn cells (RV-15)
   ``gain`` read the column sink's saturation voltage from
   ``@n.xdut.xload.xm1.nsg13_hv_nmos[vdss]``, and ``pixel_headroom`` read it
   and the follower's gm, gmb and gds the same way. Extraction names devices
   X0, X1 and so on, so these vectors vanish once the cells are drawn. Both
   benches now carry replicas: a 96u/4u sink whose gate and drain follow VBN
   and the column through ideal buffers, and in ``pixel_headroom`` a follower
   and select device whose gates follow FD and SEL and whose ends are held at
   vpix and the column, so that the replica stack carries the pixel's own
   current. The buffers load nothing. FD is labelled in the pixel's top cell,
   and the clock generator's PH1, PH2, P1LATE and P2LATE and the switch
   cell's P2_LATE and P2B_LATE, which ``stab``, ``noise`` and
   ``adc_injection`` reach, are labelled in theirs. Before and after the
   change at tt, both on the schematic neighbours of the time:

   .. list-table::
      :header-rows: 1

      * - figure
        - device probe
        - replica
      * - sink saturation voltage at the gain-2 full scale (``gain``, cycle 4)
        - 0.142305 V
        - 0.142305 V
      * - column_sink_saturated_gain2
        - 582.6 mV
        - 583.6 mV
      * - column_fullscale_gain2
        - 0.6278 V
        - 0.6268 V
      * - gain2_error / gain8_error
        - -0.0277 % / +0.0297 %
        - -0.0309 % / +0.0254 %
      * - offset_sigma_gain8
        - 0.280 mV
        - 0.274 mV
      * - pixel_sink_margin
        - 370.85 mV
        - 370.85 mV
      * - follower gm / gmb / gds (``pixel_headroom``)
        - 116.46 / 16.977 / 2.972 uS
        - 116.46 / 16.977 / 2.972 uS

   The saturation voltages agree to six digits. The gain bench's other
   figures moved by up to 1 mV at the column and 0.005 % in gain, with the
   replica's two extra nodes in the transient; the cause of that move was not
   run down further.

Floating diffusion of the drawn pixel
   With the 1.75 um MIM the drawn pixel's floating diffusion came out at
   8.03 fF at tt and 8.50 fF at ss_hot (``pixel_gain``), a conversion gain of
   19.95 and 18.85 uV per electron against 20. The schematic had estimated
   0.5 fF of wire, and the extraction added about 1.5 fF: the FD wire along
   the strip, the Metal5 landing and the TopMetal1 strap beside the grounded
   plate. C1 is now 1.55 um square (3.85 fF): 22.9, 21.7 and 24.1 uV per
   electron at tt, ss_hot and ff_cold. The TX kick, which had set the MIM's
   size on the schematic, is lower on the drawn pixel even with the smaller
   MIM: 25 mV at tt, where the schematic with 1.75 um gave 40 mV, and 31 mV
   at worst (ff_cold, ``pixel_headroom``).

Wiring from OUT onto the held sample
   The first drawing of the switch cell ran SAMPLE on a long Metal3 lane
   beside the P2B lane, below the OUT and P2_LATE lanes, crossed by other
   nets' risers. Its extraction put 2.20 fF from OUT and 4.30 fF and
   4.09 fF from P2 and P2B onto SAMPLE. OUT returns to its reset level
   after every hold, so the held sample followed it by 2.17 mV per volt
   (``adc_hold``), a gain error near 0.2 %, and ``core_gain8_error`` read
   -0.131 % at tt where the schematic neighbours gave +0.03 %. The ADC
   gate and its dummies now sit at the cell's east end, SAMPLE's strips are
   joined on Metal1 beside the devices with one Metal2 riser to the port,
   the OUT lane stops at the gate, and grounded Metal2 shields stand
   between SAMPLE and the nearest gate risers. The extraction gives 0.07 fF
   from OUT and 0.29 fF and 0.30 fF from P2 and P2B, and the feedthrough is
   0.065 to 0.078 mV per volt over tt, ss_hot and ff_cold (row
   ``adc_hold_feedthrough``, limit 0.5 mV/V). The bench's first version
   moved OUT 120 ns after the hold edge and read its hold step 200 ns
   after it, so the feedthrough showed up as a level-dependent step
   (0.83 mV/V at tt); the bench now moves OUT 0.8 us into the hold and
   reads the feedthrough as a figure of its own.

Figures that moved with the drawn blocks
   Against the run before the blocks were drawn, some channel figures moved
   by more than a tenth of their margin, every one still within its limit
   (``doc/results.rst``, release run). ``offset_sigma_gain8`` rose from
   0.28 mV to 0.59 mV (limit 1 mV). A tt run of ``gain`` with the clock
   generator's schematic in place of its layout, every other block drawn,
   reads 0.33 mV, and one with the switch cell's schematic in place of its
   layout 0.59 mV, so the rise comes with the drawn clock generator. In the
   first run VOB at the hold edge differs from sample to sample by up to
   0.3 mV and in the second by under 0.07 mV; the mechanism was not run down
   further. ``gain8_error`` at ff_hot moved from -0.010 % to -0.106 % (limit
   ±0.5 %), ``supply_shift_gain8`` at tt from 1.12 mV to 2.06 mV and at
   ff_cold from 0.45 mV to 1.95 mV (limit 5 mV), and the held output error
   of ``function_corners`` from 0.14 % to 0.18 % of full scale (limit 1 %);
   their causes were not run. The supply sweep at tt (``make
   supply-sweep``, ``doc/supply_sweep.txt``) reads the fixed-signal shift
   as -1.54 mV at 3.1 V, -0.27 mV at 3.3 V and -2.06 mV at 3.6 V, while the
   held output as run moves by 0.65 mV at most, so the row's figure follows
   the column difference between the bench's two judged cycles (0.05 mV to
   0.33 mV, times the gain of 8) more than VDD.

Generated device cells sharing a name
   Magic names each generated device cell after a short hash of its
   parameters. In the switch cell a two-finger 5u/0.4u PMOS and a 1u/0.4u
   PMOS got the same name, the second was drawn into the first's
   cell, and both came out broken in DRC and LVS. Every script now places
   kit devices through ``paint::generate``, which renames each generated
   cell after its instance and the cell being drawn; the flattened layers
   of all six cells are unchanged by it (XOR of the GDS before and after),
   and only the cell names differ.
