# llatrit

On a fresh machine, size the cell (device tables, the search on the equations, the proof in ngspice, and
the netlists and layout of the sizing found), then run the tests:

    make size
    make test

In CI's run on a clean clone of commit e903229, with two cores of this machine and nothing else running,
`make size` took 285 s after 94 s of device tables; load on the machine moves both, by up to a factor of two
between runs seen here. Each step says as it starts what it runs. The netlists and layouts of the sizing
found come last, then a summary: the sizing's file and record, its netlists and layout, and a table of each
row's worst figure in the proof on the schematic netlists with its point and status as signoff gave them,
beside the area rows, as drawn and in the area model. The rows on the extracted layout are in the sign-off run
and doc/datasheet.md, as the summary says. Its last line is the sizer's verdict, such as "sized: met: area
model 20.33 um2 a trit, every guard band held on the equations, every binding row met in the proof".

`make test` first checks the kit, makes the device tables if they are missing, and redraws both variants'
netlists and layouts (34 s on two cores), then runs the tests on every core, a file to a core.

Every step that needs the kit checks $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice and klayout first and stops with
one line naming PDK_ROOT when either is missing (`llatrit kit` runs that check alone).

llatrit sizes balanced-ternary SRAM on IHP SG13G2 with the 3.3 V devices and proves every sizing in ngspice.
A trit is held as 0 V, 1.65 V or 3.3 V on the storage node of a tristable buffer closed on itself, reached
through an n and a p pass device from one bitline. The design is described in doc/ and in the project's
architecture notes; the specification's limits are the locked signoff/trit_cell.limits.toml.

Two sizings go through sign-off, each as a variant of trit_cell. `first` is a sizing set without the sizer that
puts the bodies of N1, N3 and P2 on the mid rail, in an isolated island, drawn on the row floorplan. `sized` is
the sizer's own, with every body on its rail and no island, drawn as the dense two-row cell: a tile of 20.02 um2
that the array repeats with a tap strip every six columns, 20.33 um2 a trit, and goes through sign-off as one tile with its
own strip, 29.4 um2. Neither is signed off yet: both runs end SIGNOFF OPEN, and only SIGNOFF PASS is signed
off. Every row of the specification is met on both, and two items hold each run open, both listed in
signoff/pending. The fault mid_pull_shrunk_hold cannot fail hold_margin at any legal size (design review R1),
and the bare tile alone fails LU.a and LU.b, since it has no ties and signoff cannot check it between its
tap strips (a 'tool:' row). `make size` searches the sizes on the hand equations for the least area per
trit, proves the sizing it finds with `signoff sim` at every corner and Monte Carlo sample, runs it at the two
3.0 V crossings on its extracted layout, refines it on ngspice where the equations cannot see a miss, and
writes it to sizing/sized.toml with its record, sizing/sized.md. sizing/rail.toml, the first sizing with every
body on its rail, went through sign-off until `sized` replaced it, and stays as a case of the tests.
doc/layout.md sets the variants side by side, and doc/search.md describes the search.

## The array's row periphery

The 9 x 9 array is being built in signoff/trit_array.toml from blocks signed off on their own. Its row side is
done: trit_literals turns a trit into full-swing one-hot literals, trit_decoder makes the nine row lines from
two address trits, and one select_driver a row drives SEL and SELB to the idle, read or write levels,
break-before-make. `make periphery` sizes the three for the committed cell on ngspice into sizing/blocks, and
`make blocks` writes their netlists, benches and layouts. Their decoder and select rows are met at all 15
points on the extracted layouts, and the sign-off run ends SIGNOFF OPEN with the column periphery and the
array itself listed in signoff/pending. doc/periphery.md describes the blocks, their sizing and their figures.

## What the equations save

The sizer searches on hand equations and spends ngspice runs only on proofs. Beside an optuna study that sees
only ngspice, over the same sizes and choices with the same seeds and a cap of 1500 ngspice runs, it reaches
its first proven sizing in 210 runs against 402 and 426 for optuna alone, which found none within 1500 runs
with its third seed. Its sizing is 78.48 um2, against 219 and 242 um2 for the best that optuna alone proved.
doc/search.md gives the study, made by `make study` when every sizing was priced on the row floorplan; it
has not been run again on the dense cell.

## What it needs

| tool | for |
|---|---|
| Python 3.11 with venv | the llatrit package (numpy, scipy, jinja2, optuna, laygo2 with pyyaml and matplotlib, and the klayout module), installed into .venv by make |
| ngspice | every bench |
| KLayout | the row floorplan's generator and the reading of the kit's PCells, run as `klayout -zz` with the kit's PCells |
| Magic and Netgen | extraction and LVS, run by signoff |
| xschem | the symbols and schematics of xschem/, netlisted in batch mode with the kit's rc file, and the periphery's pictures, exported as SVG in batch mode |
| Icarus Verilog (iverilog, vvp) | the behavioural model's testbench |
| signoff | the project's sign-off command |
| the ihp-sg13g2 kit under PDK_ROOT | models, PCells, DRC deck |

`signoff run signoff/trit_cell.toml -D variant=first` (or `sized`) is the sign-off of one variant. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending, which lists every row of the specification not yet met and every part not yet
built.

## Layout of the repository

| path | holds |
|---|---|
| sizing/ | sizings, as TOML: first.toml is the variant set without the sizer, sized.toml the sizer's, rail.toml a former variant kept as a case |
| llatrit/ | the package: sizing files, netlist templates, the floorplan and area model, the hold curve's classification, device tables, equations, the prediction check, the search and its optuna studies, the proof. doc/search.md gives the layers in which the sizer's modules import one another |
| cells/ | the netlists of each variant (cells/first, cells/sized), emitted by `make cells` (committed, and rebuilt by CI), and trit_cell.v, the cell's behavioural Verilog model |
| lef/ | the LEF abstracts of trit_buffer, trit_cell and the bare tile for each variant (lef/first, lef/sized), written by `make lef LEF=lef/VARIANT` (committed, and rebuilt by CI) |
| xschem/ | the xschem symbols of trit_buffer, trit_cell, trit_literals and decoder_row, trit_cell.sch, written from sizing/sized.toml by layout/xschem_views.py, and the row periphery's schematics, written from sizing/blocks by layout/xschem_periphery.py |
| benches/ | ngspice decks: hold, write, read, leak, and the second simulations of the tests; llatrit/outcomes.py reads what the read and leak decks leave, and doc/benches.md says what each bench judges |
| layout/ | the KLayout script that draws the row floorplan with the kit's PCells, the writers of the dense cell, its blocks and the binary 6T reference, the picture script, rules/ with our LU.b and wide-line measurements, and sg13g2/ with the PCells' measured constants for the laygo2 templates |
| sizing/blocks/, cells/array/ | the row periphery's sizings, written by `make periphery` with their record periphery.md, and their netlists, written by `make blocks` |
| llatrit/blocks/ | the row periphery: its circuits, row planner, decoder assembly, benches, readings and sizer |
| signoff/ | the sign-off configurations of the cell (trit_cell.toml) and the array (trit_array.toml), the locked limits and the pending list |
| tests/ | the tests; tests/cases holds inputs of ours and tests/fixtures files from elsewhere |
| doc/ | the design review table, what each bench judges, and the reports on layout, crossings, Monte Carlo and predictions |

## Commands

`VARIANT=sized` (default `first`) picks the sizing of the commands that take one.

| command | does |
|---|---|
| `make kit` | checks that PDK_ROOT holds the kit's ngspice and klayout folders, as every step that uses them does first |
| `make cells` | emits cells/VARIANT/trit_buffer.spice and trit_cell.spice from sizing/VARIANT.toml |
| `make layout` | draws build/VARIANT/gds: trit_buffer and trit_cell once (dense where the sizing allows, FLOORPLAN=rows or dense to choose), trit_buffer with each of the eight body choices, the stacked test sizing, the dense test cases, the 3 x 3 block and 9 x 9 tiling of sized tiles, and the binary 6T cell, block and tiling, and in build/VARIANT/gds/tile the bare tile trit_tile |
| `make picture` | doc/dense_cell.png, the sized sizing on the row floorplan beside the dense cell, doc/tiles.png and doc/blocks.png, the trit and 6T tiles bare and in 3 x 3 blocks, and doc/periphery.png, trit_decoder beside select_driver |
| `make rules` | our LU.b and wide-line space measurements on every GDS of build/VARIANT/gds, each GDS's worst figure with its place, and JSON in build/VARIANT/rules; fails on a violation or an unreadable GDS |
| `make lef` | writes build/VARIANT/lef/trit_buffer.lef, trit_cell.lef and trit_tile.lef from the variant's GDS, the tile sized to its pitch |
| `make symbol` | writes xschem/trit_cell.sch, netlists it with xschem into build/xschem and holds that netlist to the jinja2 one |
| `make periphery-views` | writes the schematics of trit_literals, decoder_row, select_driver and trit_decoder into xschem/ and their pictures into doc/periphery_NAME.svg, and holds xschem's netlists of them to the jinja2 ones |
| `make loads` | extracts the 9 x 9 tiling and writes the select lines' resistance and capacitance into benches/array_loads.spice |
| `make periphery` | sizes trit_literals, decoder_row and select_driver on ngspice into sizing/blocks, with the record sizing/blocks/periphery.md |
| `make blocks` | writes the blocks' netlists into cells/array and build/array/cells, the decks of their benches into benches/, and their layouts into build/array/gds |
| `make periphery-studies` | 40 Monte Carlo samples of the decoder and select benches at tt and the three benches at the two 3.0 V crossings, on the extracted blocks (not in CI) |
| `llatrit figures` | doc/periphery_figures.md from the last sign-off run of trit_array and make periphery-studies |
| `make verilog` | the behavioural model through its testbench and beside the write and read benches at tt |
| `make area` | prints the area model of the variant's sizing |
| `make size` | tables, the search, the proof and the record of sizing/sized.toml, then its netlists and layout, and last its summary |
| `make bench` | times one candidate's evaluation on the equations at all fifteen corner points |
| `make beside` | sets the predicted hold margin, restoring current, hold current and read margin beside `signoff sim` |
| `make tables` | sweeps the hv devices into build/tables, one ngspice run per process corner |
| `make predict` | holds the equations' trip points to ngspice over tests/cases/predict_cases.toml |
| `make signoff` | rebuilds netlists, layouts and tables and signs off every variant |
| `make mc` | 500 mismatch samples of the hold, read and write rows of the variant; for sized also doc/montecarlo_sized.csv |
| `make datasheet` | doc/datasheet.md and doc/datasheet_*.png of the sized variant from its last signoff run, with its own bench runs at the worst hold point, at tt and at the two 3.0 V crossings |
| `make study` | the sizer beside optuna on ngspice alone, three seeds each, then doc/search_study.csv and its plot (about an hour on six cores; not in CI) |
| `make test` | the unit tests, the area model against drawn cells, and the benches' second simulations |
| `llatrit netlist SIZING [--out FOLDER]` | the netlists of any sizing, into cells/NAME unless --out names a folder; with `--block FOLDER` also those of its 3 x 3 block and 9 x 9 tiling |
| `llatrit size --out sizing/NAME.toml` | searches, proves and records a sizing; exits non-zero unless every binding row is met in the proof |
| `llatrit prove SIZING` | proves any sizing with `signoff sim` and writes its record beside it; a proof whose runs stopped prints the first error of signoff's log |
| `llatrit summary SIZING` | the summary with which `make size` ends, from the sizing's last proof in build/prove, its layout in build/NAME and the device tables, ending with the sizer's verdict |
| `llatrit study [--method guided\|alone] [--seed S]` | one run of the study; `--summary` writes its table and plot |
| `llatrit area SIZING [--drawn build/first/gds/drawn.toml] [--tiling build/sized/gds/drawn_blocks.toml]` | the cell's width, height and area from the floorplan, and for a dense sizing the tile and its area per trit, beside the drawn cell and the drawn 9 x 9 tiling |
| `llatrit compare first sized` | the variants side by side, from the last sign-off runs and their 125 C leak runs |
| `signoff sim signoff/trit_cell.toml hold --schematic --corner tt -D variant=sized` | one bench while designing |

A device in a sizing takes `w` and `l` in um, `ng` fingers and `stack`, a series stack of 1 to 3 equal gates.
The bodies of N1, N3 and P2 are each `mid` or `rail`.

CI is `.ci/run`. It installs the Python environment, builds everything from source, sweeps the whole set of
device tables, and runs the prediction check and `make size`, which must find the committed sizing again. It
then sets the predictions beside ngspice, runs the tests, rebuilds the LEF abstracts and the xschem views, and
runs the whole sign-off of every variant. The array's part follows: it extracts the tiling's loads, sizes the
periphery again and fails unless sizing/blocks is reproduced, rebuilds the blocks and their xschem views, runs
the array's tests and runs `signoff run signoff/trit_array.toml` whole. Last, it
prints the variants side by side, runs `make rules` on both variants, and prints signoff/pending and a table
of every step's time with the cell's part and the array's part summed apart. The tests read both the committed small table and the
full tables in build/tables, and run a test file to a core.
