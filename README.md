# llatrit

On a fresh machine, build the cells and sign them off, then run the tests:

    make signoff
    make test

llatrit sizes balanced-ternary SRAM on IHP SG13G2 with the 3.3 V devices and proves every sizing in ngspice.
A trit is held as 0 V, 1.65 V or 3.3 V on the storage node of a tristable buffer closed on itself, reached
through an n and a p pass device from one bitline. The design is described in doc/ and in the project's
architecture notes; the specification's limits are the locked signoff/trit_cell.limits.toml.

## What it needs

| tool | for |
|---|---|
| Python 3.11 with venv | the llatrit package (numpy, scipy, jinja2), installed into .venv by make |
| ngspice | every bench |
| KLayout | the layout generator, run as `klayout -zz` with the kit's PCells |
| Magic and Netgen | extraction and LVS, run by signoff |
| signoff | the project's sign-off command |
| the ihp-sg13g2 kit under PDK_ROOT | models, PCells, DRC deck |

`signoff run signoff/trit_cell.toml` is the sign-off. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row
of the specification not yet met and every part not yet built.

## Layout of the repository

| path | holds |
|---|---|
| sizing/ | sizings, as TOML; sizing/first.toml is the first hand sizing |
| llatrit/ | the package: sizing files, netlist templates, the hold curve's classification, device tables, equations, the prediction check |
| cells/ | the netlists emitted by `make cells` from the sizing (committed, and rebuilt by CI) |
| benches/ | ngspice decks: hold, write, read, leak, and two second simulations for the tests |
| layout/ | the KLayout generator of trit_buffer and trit_cell |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the tests; tests/cases holds inputs of ours and tests/fixtures files from elsewhere |
| doc/ | the design review table and the reports on layout, crossings and predictions |

## Commands

| command | does |
|---|---|
| `make cells` | emits cells/trit_buffer.spice and cells/trit_cell.spice from `SIZING` (default sizing/first.toml) |
| `make layout` | draws build/gds/trit_buffer.gds and build/gds/trit_cell.gds |
| `make tables` | sweeps the hv devices into build/tables, one ngspice run per process corner |
| `make predict` | holds the equations' trip points to ngspice over tests/cases/predict_cases.toml |
| `make signoff` | rebuilds netlists, layouts and tables and runs `signoff run signoff/trit_cell.toml` |
| `make mc` | 500 mismatch samples of the hold, read and write rows |
| `make test` | the unit tests and the benches' second simulations |
| `llatrit netlist SIZING --out FOLDER` | the netlists of any sizing |
| `signoff sim signoff/trit_cell.toml hold --schematic --corner tt` | one bench while designing |

CI is `.ci/run`. It installs the Python environment, builds everything from source, sweeps the whole set of
device tables, and runs the prediction check, the tests and the whole sign-off. It then prints signoff/pending.
The tests read both the committed small table and the full tables in build/tables.
