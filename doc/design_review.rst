Design review findings
======================

The architecture was reviewed before design began, and the plan was changed for each finding below.
This table keeps track of how the project answers each one: the failing case, its severity, the fix or
the reason there is none, and the test or run that covers it. Where nothing covers a finding yet, the
table says which part of the work still owes it; those parts also stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 10 25 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - The hold margin never sees the mid path. Shrinking N3 and P4 to W 0.3 um, L 10 um moves the
       state-0 margin by a few millivolts, so no row objects when an area search drives them to minimum.
     - The hold bench also forces the closed loop and reads its N-curve, printing each state's restoring
       current. The locked row restore_current asks for 1 uA in every state.
     - ``tests/test_benches.py`` checks the N-curve figures against the slew of a closed loop loaded with
       10 pF, within 2 %. The fault ``mid_pull_shrunk_restore`` (the shrink as a patch to the sizing, with
       a build that remakes netlists and layout) is caught by spec:restore_current;
       ``mid_pull_shrunk_hold`` stays a listed miss, since no legal shrink fails hold_margin. Both run on
       both variants. On the extracted first cell the shrink gives 36.2 nA at ss -40 C and 681 mV of hold
       margin, and on the rail cell 33.7 nA and 498 mV.
   * - R2
     - serious
     - The sizer's error paths crash: a sign flip in the stage 1 equation leaves brentq with no sign change
       and the prediction check dies on a traceback, and a missing figure could be read as 0.
     - A solve that cannot bracket its root, or a bias outside a table's axes, gives "no prediction" with
       its reason (``llatrit/equations.py``). Every table lookup checks its axes and names the table and the
       value (``llatrit/tables.py``). A figure that is absent, not a number, or beside an ngspice error line
       is an error (``llatrit/figures.py``, ``llatrit/hold.py``). The project judges no row of the
       specification itself. Where it needs a row's verdict, it reads the one the sign-off command wrote, in
       the Status column of ``spec/table.md`` or in ``report.json``. A case that ngspice could not measure
       fails the prediction check.
     - ``tests/test_tables.py`` looks up just inside and just outside each end of every axis;
       ``tests/test_equations.py`` gives a bracket with no sign change and a bias beyond the table;
       ``tests/test_predict.py``, ``tests/test_figures.py`` and ``tests/test_hold.py`` feed garbled, cut
       and missing logs. The fault ``trip_sign_flip`` flips the sign of P1's current in the stage 1 equation;
       the prediction check then exits non-zero and prints its fail line, and signoff's faults check
       counts it as caught. ``llatrit prove`` runs the benches through ``signoff sim --schematic`` and
       reads each row's status from the table that signoff leaves; ``tests/test_prove.py`` fails it when
       signoff is missing, when it exits with an error, and when the table lacks a row or has a line that
       does not read.
   * - R3
     - serious
     - A row that cannot be met leaves nothing written and its best figure unprinted.
     - The sizer always emits its best sizing with a record of unmet rows. ``llatrit size`` writes the
       best candidate it found and its record, names every guard band missed on the equations and every
       row unmet in the proof with its best figure, and exits non-zero.
     - ``tests/test_search.py`` searches with a hold-margin guard band of 3 V
       (``tests/cases/search/unmeetable.toml``), which no cell can meet, and checks that the sizing and
       its record are written and the command exits non-zero. ``tests/test_prove.py`` writes the record
       of a proof with missed rows.
   * - R4
     - serious
     - SELB lags SEL at write exit; a precharge started on SEL's fall lets TP write 0 over a fresh +1.
     - The write bench holds the bitline until 2 ns after both selects are idle. Its parameter ``skew``
       moves both of SELB's edges.
     - ``tests/test_variants.py`` writes all six transitions with SELB 0.5 ns early and late at ss -40 C
       and ff 125 C. The array's pattern test and non-overlap row come with the array.
   * - R5
     - moderate
     - Counting five sign changes fails a good cell, since the stable points sit exactly on the levels.
     - The sweep grid misses 0 V, the mid rail and the supply by 0.37 mV. Values under 10 uV count as
       zero, a run of zeros is one point, and each point is classified by the signs beside it.
     - ``tests/test_hold.py``: exact zeros on all five points, runs of zeros, zeros at both sweep ends,
       both sweep directions, unequal lobes of state 0 in both orders, and curves that have lost the mid
       or the low state. ``tests/test_benches.py`` loses each state in a closed loop with a series source
       within 5 mV of the printed margin.
   * - R6
     - moderate
     - A net named GND reads zero current in ngspice.
     - The ground rail is VSS in every template, cell and bench. The leak bench prints the sum of each
       state's rail and bitline currents.
     - ``tests/test_netlist.py`` fails on any node named gnd; ``tests/test_benches.py`` holds the sum under
       1 % of the largest current at every corner.
   * - R7
     - moderate
     - A fault that rebuilds nothing leaves the extracted netlist unchanged, so nothing can fail.
     - Every fault entry's build remakes the netlists and the layout.
     - The fault entries in ``signoff/trit_cell.toml``, run on both variants; ``signoff extract`` puts the
       bodies of N1 and N3 on MID (doc/layout.md). The layout fault is planted in ``llatrit/floorplan.py``,
       which the generator draws.
   * - R8
     - moderate
     - A crossing at 3.6 V is beyond the devices' rating, and the fast, hot, low-supply case was never run.
     - Crossings run at 3.0 V with the mid rail at 1.5 V, at ss -40 C and ff 125 C.
     - ``doc/crossings.md`` records one run of every bench at both crossings.
   * - R9
     - moderate
     - A device-area estimate scores both body options alike, ignoring about 25 um2 of isolated island.
     - The area model carries the island's terms and is held within 10 % of the drawn cells.
     - ``llatrit/area.py`` reads the cell's outline from ``llatrit/floorplan.py``, the plan that the layout
       generator draws, so the island's ring, clearances and P2's well are priced as drawn.
       ``tests/test_area.py`` draws the fifteen sizings of ``tests/cases/area_sizings.toml`` (both body
       options and the mixed ones, stacks, fingers, widths from 0.3 to 10 um) with ``make layout`` and holds
       the model within 10 % of each drawn trit_cell. Both variants are signed off by CI, and doc/layout.md
       compares them.
   * - R10
     - moderate
     - NBL.c reaches the VDD well from the island.
     - VDD taps sit on the far side of the VDD well from the island, and the generator keeps NBL.c in its
       one spacing table.
     - The kit's DRC deck, run by ``signoff run`` on both signed-off variants and on trit_buffer with each
       of the eight body choices (``trit_buffer_mmm`` to ``trit_buffer_rrr``) at both variants' sizes.
   * - R17
     - serious
     - The read row counts only flips. With TN removed, read_flips is 0 while the -1 read moves the
       bitline by 2 mV, so a cell that cannot be read passes.
     - The read bench prints outcome_errors, the stored states whose bitline does not end on its own side at
       the end of the 10 ns read: at least a tenth of the supply below the mid rail for -1, above it for +1,
       and within a tenth of it for 0 (``llatrit/outcomes.py``, the read bench's post step). The locked rows
       read_outcomes and mc_read_outcomes hold it at 0. The swings of +1 and -1 are printed at every point.
     - ``tests/test_broken.py`` fails read_outcomes and mc_read_outcomes on the TN-removed cell, whose -1
       swing stays under 10 mV. ``tests/test_outcomes.py`` puts each band just inside and just past its
       edge, and feeds missing, garbled and short tables, which fail the post step.
   * - R18
     - serious
     - The leak bench measures a state it does not hold. Without P4 the cell meant to hold 0 sits at +1 and
       hold_current reads 0.32 pA. With a long-device sizing at ff, the first solve fails, its fallback drops
       the nodesets, and all three cells land at X = 541 mV and read 1.26 uA.
     - The leak, states and hold_series benches set every node of each state (X, v1, v2 and na, from the
       ON/OFF table). The leak bench prints states_held, the cells whose X is within a tenth of the supply of
       its level, held at 3 by the locked row states_held. The ON/OFF test refuses to judge a state that was
       not held, and hold_series prints the level each loop starts from and takes a loss as the first point
       a quarter of the supply from it, in either direction.
     - ``tests/test_broken.py``: the P4-removed cell fails states_held and restore_current, and
       ``tests/cases/leak_lost_state.toml`` at ff holds all three states and reads about 16 pA.
       ``tests/test_onoff.py`` checks that every state is held at all 15 points and refuses a synthetic
       state just past its band. ``tests/test_benches.py`` checks each hold_series loop's start.
   * - R19
     - moderate
     - A floating X counts as written. Without P3, X is kicked to 3.37 V by SELB's edge and counted
       written. Judging 5 ns after release cannot tell charge from a held state.
     - After each release, with the selects idle, the write bench moves X toward the middle of the supply
       with 0.5 uA for 10 ns and back for 10 ns, and judges X within a tenth of the supply of its target
       after each move. The review's 0.1 uA for 2 ns carries 0.2 fC, which moves a floating X of about
       8 fF by 25 mV, so it was tried and could not catch the P3-removed cell. Half the restore limit
       cannot take a held cell over its lobe, and a held X comes back to within microvolts. The first move
       goes toward the middle, since a junction clamps a floating +1 pushed above the supply at 3.62 V at
       125 C, inside the band.
     - ``tests/test_broken.py`` fails writes on the P3-removed cell at every temperature, where X is taken
       to 2.7 V by the first move. The three signed-off cells write all six transitions at all 15 points
       and in 40 Monte Carlo samples.
   * - R20
     - moderate
     - A write is judged without its source. With TN removed, the write to -1 fails and -1 to 0 then
       starts from mid and counts as written, with a settle time of -28 ns.
     - A transition counts only when X was within a tenth of the supply of its source level just before its
       select pulse, and its settle time is printed only then.
     - ``tests/test_broken.py`` fails writes on the TN-removed cell and finds no settle time of -1 to 0.
   * - R21
     - moderate
     - The read margin uses trip points of a fourth instance with its own mismatch, so in Monte Carlo the
       cells read never contribute their own.
     - After the read, the bench forces X of each read cell through a switch (open at 1 Tohm during the
       read) and sweeps it, and each cell's margin and read time are taken against the trip points of its
       own stages.
     - ``tests/test_benches.py`` holds each cell's forced trip points to one DC sweep of trit_buffer within
       2 mV. ``tests/test_outcomes.py`` gives one cell its own lower trip point and checks the margin takes
       it. In Monte Carlo the cells' trip points differ from one another.
   * - R22
     - serious
     - A +1 read is too slow for the 10 ns strobe. P3 and TP at the least width take a 45 fF bitline to the
       upper trip point in 7.1 ns at ss and 125 C.
     - The read bench prints read_time_pos_ns and read_time_neg_ns, the time from the select edge until a
       45 fF bitline passes the cell's own trip point. The equations predict both by integrating the
       bitline's charge over the access current at each level, the search holds them to 4.5 ns at every
       point, and ``llatrit size`` holds the proof's read times to 5 ns on ngspice, refining where they miss.
     - ``tests/test_benches.py`` sets the equations' read times beside the bench within 10 % at tt and every
       temperature. ``sizing/sized.md`` lists the proof's read times at all 15 points.
   * - R24
     - moderate
     - The tile's stated diffusion order cannot be shared. It ends in v1 and BL, which mirrored neighbours
       would short together, and P4's v2 gate lands over N2's X gate.
     - The dense cell's order puts MID over VSS at one edge, which a mirrored neighbour shares, and a
       diffusion break beside the bitline's strip at the other. Its four shared gates run straight across
       both rows, and the area model prices its two breaks inside the rows (doc/layout.md).
     - ``trit_tile_block``, the 3 x 3 block of tiles in every flip with its tap strip, and ``trit_tiling``,
       the 9 x 9 tiling, whose two strips leave every other bitline edge to abut without one, are clean in
       DRC and LVS in every sign-off run. The fault ``tile_shifted`` moves the block's middle tile by one
       grid step, which DRC refuses.
   * - R25
     - moderate
     - The array's CI part is estimated at about 40 minutes on 2 cores against its 30, and shortening the
       whole-array form saves only a few minutes.
     - Levers that keep every corner and sample: a shorter operation around the 10 ns strobes, a ceiling
       of about a minute a point on the extracted trimmed form, and a cell part well under 20 minutes.
     - For the row periphery, CI's step table gives the array's part (sizing, blocks, tests and sign-off)
       on 2 cores; the operation's length is set by its figures in doc/periphery.md (the address 4.4 ns
       ahead of a strobe at the points run, more at ss, 125 C and 3.0 V, the select lines up to 2.5 ns at
       each end), about 17 ns, not 13 to 14 ns. The trimmed form and its minute a point are owed by the
       pattern test of a later issue.
   * - R26
     - serious
     - A write driver made of a trit_buffer with its output stage widened cannot pass both hard writes at
       ss, -40 C and 3.0 V, since its -1 path lifts v2 from MID with 1.5 V of drive.
     - The driver is a p device to VDD, an n device to VSS and a transmission gate to MID, gated by
       full-swing literals of D from the decoder's literal circuit and by WR.
     - The literal circuit is built: trit_literals, 22 devices one tile row high, with no gate of a
       full-swing inverter at the mid rail. Its slowest literal is 3.775 ns at the slow cold crossing on
       its extracted layout (doc/periphery.md). The write driver, its bench and its D-to-bitline delay are
       owed by the column periphery's issue and stand in ``signoff/pending``.
   * - R27
     - serious
     - The driver's resistance target is stale. On the sized cell +1 over 0 fails through 3.8 kohm at fs
       and -40 C and through 4.0 kohm at the slow cold crossing, so the plan's 4 kohm already fails.
     - The driver's equivalent resistance is at most half the least failing series resistance, found
       again for each cell sizing.
     - Owed by the column periphery's issue, with the write driver; it stands in ``signoff/pending``.
   * - R28
     - moderate
     - The read latch's trip points hardly move with size when every body is on its rail.
     - The latch is periphery and may use the mid-rail bodies and the row floorplan's island.
     - Owed by the column periphery's issue, with the read latch; it stands in ``signoff/pending``. The
       select bench already prints the delay from RD to the read level: 2.538 ns at worst, at ss and
       125 C (doc/periphery.md).
   * - R29
     - moderate
     - Mirrored columns without a strip couple their bitlines, so a 0 read beside a +1 or -1 read ends
       308 to 342 mV from MID.
     - The read latch allows for it.
     - Owed by the column periphery's issue.
