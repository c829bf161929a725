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
