# The search on the equations, and the proof

`make size` is the sizer's main job. It sweeps the device tables, searches the cell's sizes on the hand
equations, proves the sizing it finds with `signoff sim`, writes the sizing and its record, and builds the
sizing's netlists and layout. The sizing is sizing/sized.toml and its record sizing/sized.md. CI runs
`make size` on every landing, checks that it finds the committed sizing again, and signs the sizing off as
the variant `sized` of trit_cell beside the two hand sizings.

## Equations

llatrit/equations.py gives every binding row's figure from the tables, at all fifteen corner and temperature
points in one pass. Node voltages are flat arrays with one element for each point and input, and each balance
is solved for all of them at once with scipy's elementwise bracketed root finder. Each device is cut from its
tables once for a candidate, so a lookup reads only that device's own table of body, gate and drain bias.

| figure | how |
|---|---|
| trip points | v1 at 3/4 and v2 at 1/4 of the supply, as before |
| hold margins | the lobes of f(x) - x on a 10 mV grid, classified as the hold bench does, with each lobe's peak found again on a 1 mV grid around it |
| restoring current | the N-curve, the current the output stage drives into X held at x, and its lobes |
| hold current | each state's node voltages solved to 1e-12 V, then the largest current of VDD, MID, VSS and the bitline, with select idle and the bitline at mid rail |
| static read | SEL and SELB at the mid level and the bitline held at mid rail: the stable point that each stored state settles to, and its distance from the nearer trip point |
| static write | SEL at 3.3 V, SELB at 0 V and the bitline held at the target: where X settles, and the least current pushing X toward the target between its old level and the target's trip point |

A solve with no sign change, or a bias outside a table, is "no prediction" with the reason, and the search
scores such a candidate as infeasible. The mid path's node na is bracketed 20 mV past both OUT and the mid
rail, since the tables carry junction leakage at zero drain bias. A bracket narrower than the solve's
tolerance is taken as its own root. A check of unseen sizings had found no hold margin for 3 of 24 of them
("na at OUT = 1.65 V: no sign change between 1.65 and 1.65 V"), and tests/test_equations.py keeps that case.

`make bench` times one candidate at all fifteen points on one core.

## Search

llatrit/search.py minimises the cell's area from the floorplan (llatrit/area.py) over the finger width,
length and finger count of all ten devices. The settings are in sizing/search.toml. Each body option named on
the command line is searched in turn, with every body option and no stacks by default. Options go in order of
their least possible area, which is the area with every device at its least size. An option whose least area
is not below the best area already found is skipped.

For one option, the search has three steps.

1. **Growth.** From every device at its least size, the finger width that buys the most of the constraints'
   shortfall for its area grows by a quarter, one device at a time, until nothing falls short. Growth stops
   when no step takes 5 % off the shortfall, or after 20 steps.
2. **Differential evolution.** scipy's `differential_evolution` starts from the grown sizing, with a fixed
   seed, a population of 2 for each of the 30 sizes and 8 generations. A candidate that misses a guard band
   scores 10^4 plus its shortfall, and one with no prediction 2 x 10^4 plus its area.
3. **Polish.** Each finger width and length is bisected toward its least value, five halvings at most, and
   each device with fingers tries one fewer. A change is kept when the candidate stays feasible and its
   area does not grow. There are at most three passes.

Sizes are searched on a 10 nm step. Each process of the pool loads the tables once.

### Guard bands

The constraints are held at the worst of the fifteen points, and the hold current at the worst of the five
27 C points.

| row | limit | guard band on the equations |
|---|---|---|
| hold_margin | at least 100 mV | least hold margin at least 200 mV; the equations see no mismatch, on which the Monte Carlo row spends 50 mV |
| restore_current | at least 1000 nA | least restoring current at least 5000 nA |
| hold_current | at most 1000 pA at 27 C | at most 200 pA |
| writes | 6 of 6 | all six static writes land, each pushed toward its target by at least 5000 nA |
| read_flips | 0 | no state flips in the static read, and each stays 100 mV from its trip point |
| area | at most 250 um2 | the objective, held at the limit |

## Proof

`llatrit prove SIZING` emits the sizing's netlists into build/prove/NAME/cells and runs

    signoff sim signoff/trit_cell.toml hold write read leak --schematic -D variant=NAME \
        -D cells=build/prove/NAME/cells --samples 40 -j CORES --out build/prove/NAME/signoff

The configuration's `[vars]` entry `cells` points signoff at the emitted netlists. The proof checks signoff's
exit code and reads each row's status from the spec/table.md that signoff leaves. It judges no figure
itself. signoff exits 1 when a row is missed, so an exit of 1 with a whole table is a proof with unmet rows.
Any other failure, a table without one of the benches' rows, or a line that does not read, is an error. The
ngspice runs are counted from the command files that signoff leaves beside each run. A whole proof takes 210
runs: 55 each of hold, write and read (15 points and 40 samples), and 45 of leak.

`llatrit size` proves the sizing it finds, and calls it met only when every binding row is met in the proof.
Whether or not it is met, the sizing and its record are written. The record gives each row's limit, guard
band, predicted worst figure and point, proven worst figure and point, and status as signoff gave it, and it
names every unmet row with its best figure. The command then exits non-zero. The area rows need a layout, so
they are judged by `signoff run` on the sized variant, which CI runs.

## Predictions beside proofs

doc/predictions.md sets the predicted hold margin, restoring current, hold current and read margin beside
`signoff sim` over the committed prediction cases (`make beside`).

## The sizer's sizing

`make size` searched two of the eight body options and skipped the other six, whose least areas (93.30 and
97.66 um2) lie above the 78.48 um2 found with every body on its rail. In `.ci/run` on a clean clone of commit
40f388d with two cores, it took 11.4 minutes with the proof and its 210 ngspice runs. `make bench` timed one
candidate at 0.48 s on one core of this machine, at best of five. The rail-body sizing's output devices, N1, P1, P2, P3, N4 and the access pair, sit at their least size.
N3 and P4 carry the restoring current of state 0, and N2 is widened for the static read. sizing/sized.md is
its record.

| body option | least possible area (um2) | area found (um2) | evaluations |
|---|---|---|---|
| rrr | 68.53 | 78.48, every guard band held | 678 |
| rrm | 76.29 | 92.73, every guard band held | 685 |
| mmr, mrr, rmr | 93.30 | skipped | 0 |
| mmm, mrm, rmm | 97.66 | skipped | 0 |

| row | limit | predicted worst | proven worst (schematic) |
|---|---|---|---|
| hold_margin | at least 100 mV | 467.2 mV (fs 125 C) | 468.3 mV (fs 125 C) |
| mc_hold_margin | at least 50 mV | 532.9 mV (tt 27 C, no mismatch) | 513.0 mV (tt sample 6) |
| restore_current | at least 1000 nA | 5000.1 nA (ss -40 C) | 5125.4 nA (ss -40 C) |
| hold_current | at most 1000 pA | 1.95 pA (ff 27 C) | 3.31 pA (ff 27 C) |
| writes | 6 of 6 | 6 | 6 |
| read_flips | 0 | 0 | 0 |
| area | at most 250 um2 | 78.48 um2 (area model) | 78.48 um2 drawn |

The sized variant is signed off on its RC-extracted layout by CI with every other variant; doc/layout.md
sets the three side by side.

## Known weaknesses

- The search finds a good sizing, not the least one. With 20 generations in place of 8, and no growth
  step, a trial run found the rail-body option at 78.01 um2, with N3 and P4 shared differently and P3 and TP
  a little wider. For the rrm option the search stops at 92.73 um2, where the rail sizing's sizes with N3 at
  0.6 um, P4 at 1.0 um and TP at 0.4 um meet every guard band at 88.4 um2 on the equations. The polish only
  shrinks, so it cannot trade width from one device of the mid path to the other.
- An option is skipped on its area with every device at its least size. That this area is a bound on every
  candidate is checked on 20 drawn candidates (tests/test_search.py), not proven for the floorplan.
- The equations' write and read are static. The write inside a 10 ns select pulse, and the spread over
  mismatch, are left to the proof.
