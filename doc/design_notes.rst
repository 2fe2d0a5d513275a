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
   The source follower's gate-source capacitance dominates FD. A reset after
   a low column lets the column's late rise couple FD above the soft-reset
   limit, which RST cannot pull down, so the column's reset level ranges from
   1.09 V to 1.89 V at ss_cold (``pixel_headroom``, ``col_rereset``). CDS
   removes it. The channel benches therefore read FD at every cycle's
   sampling edge and set the photodiode level from it, and headroom is judged
   on the lower, unbootstrapped reset.

Small source follower
   A 2u/1u follower left FD with a few fF, so RST feedthrough reached
   0.22 V and the ss_cold reset fell to 0.88 V. The follower is 20u/2u.

Wide reset transistor
   A 4u/2u RST gave a 1.014 V column reset at ss_cold and 480 ns settling,
   against 1.092 V and 336 ns for 1u/1u. Feedthrough grows with width and a
   longer gate raises the threshold, so RST stays 1u/1u.

Soft NMOS unit
   A 2 um long unit lost 3.7 % of its current with the column at 0.3 V. The
   8u/4u unit halves that; the sink carries 7.8 uA to 7.9 uA there.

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

Bench traps
-----------

A measure named after a node
   In ngspice ``meas ... vbp`` replaced the vector of node ``vbp``, and later
   measures on ``v(vbp)`` failed. Measures have names of their own.

Parallel runs of one bench
   Two ``signoff sim`` runs of one bench share an output folder and collide;
   a run gets its own ``--out``.
