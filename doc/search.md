# The search on the equations, and the proof

`make size` is the sizer's main job. It sweeps the device tables, searches the cell's sizes on the hand
equations, proves the sizing it finds with `signoff sim`, writes the sizing and its record, and builds the
sizing's netlists and layout. The sizing is sizing/sized.toml and its record sizing/sized.md. CI runs
`make size` on every landing, checks that it finds the committed sizing again, and signs the sizing off as
the variant `sized` of trit_cell beside the two sizings set without the sizer.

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
length and finger count of all ten devices, for one choice of bodies and stacks. The settings are in
sizing/search.toml, which llatrit/search_settings.py reads.

For one choice, the search has three steps.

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

### Body and stack choices

The body of N1, N3 and P2 (mid rail or own rail) and the stack of each device (one gate or two) change which
equations apply, so they are not sizes that the evolution can move. llatrit/choices.py picks them with an
optuna study, TPE with the settings' seed and 16 trials. Each trial runs the search above for its choice and
returns the area found, or the search's penalty with its reason when nothing meets the guard bands. A choice
whose least possible area, with every device at its least size, is not below the best area found is not
searched, and optuna is given that least area. A choice that comes up again is not searched again.

The study's first trial is the choice of least possible area, every body on its rail and no stacks, which is
where a designer would start. With the guard bands of sizing/search.toml, every later choice has a least area
above the 29.43 um2 that the first one reaches on the dense cell, so the study searches once (sizing/sized.md
lists the 16 trials). The choices with stacks of two cost 2.7 to 5.9 um2 more at the least on the dense cell, and a mid-rail body
needs the island, which only the row floorplan draws (doc/layout.md), at 100 um2 or more.

The choices with a feasible sizing go to the proof, least area first, two at most, until one meets every
binding row.

### Refinement on ngspice

The equations cannot see the write inside the 10 ns select pulse or the spread over mismatch, and they sit at
3.3 V. After a met proof, `llatrit size` therefore also runs the hold, write and read benches at the two
crossings at 3.0 V (ss at -40 C and ff at 125 C) on the sizing's RC-extracted layout. Each trial draws its
own layout with layout/trit_layout.py, and `signoff sim` extracts it.

When the proof misses only the writes row or a Monte Carlo row, or the crossings miss only the writes row,
llatrit/refine.py starts a second TPE study about the equations' optimum. Each finger width and length moves
within 30 % of its value on the 10 nm step, with the fingers, bodies and stacks kept. The first trials widen
one device at a time to the top of its span, which is where a designer would look first. A trial is first
held to the equations' guard bands, which costs no ngspice run. It is then run by `signoff sim` where the
miss was, with the supply 0.1 V lower as a guard band: at the corner and temperature of the miss, or with
the proof's 40 samples at tt for a Monte Carlo row. Its cost is the area when signoff finds every row met
there. Otherwise it is 10^4 for each row missed, less as the row's figure moves the way its limit points.
The least-area trial met there is proven whole and run at the crossings again, in up to two rounds of 24
trials. A trial whose signoff run fails is a failed optuna trial with its reason, and optuna learns nothing
from it. The record does not give these costs. For each trial it gives the area, the number of rows missed on
ngspice, or that the trial was held back on the equations, and each missed row or guard band with its worst
figure and point.

This is how the sized sizing came about. The equations' optimum, with TP at 0.3 um, met every row in its
proof. On its extracted layout at ss, -40 C and 3.0 V, though, the write of +1 over 0 did not land within the
pulse. The refinement ran 24 trials at 2.9 V, 0.1 V below the crossing, of which 8 were simulated. Widening
TP to 0.39 um at no cost in area was the least-area trial met, and it writes +1 over 0 in 3.63 ns at the
3.0 V crossing. Without the supply guard band, widening P1 at the same area was taken first, and it wrote in
9.83 ns of the 10 ns.
sizing/sized.md lists both proofs and the crossings.

## Proof

`llatrit prove SIZING` emits the sizing's netlists into build/prove/NAME/cells and runs

    signoff sim signoff/trit_cell.toml hold write read leak --schematic -D variant=NAME \
        -D cells=build/prove/NAME/cells --samples 40 -j CORES --out build/prove/NAME/signoff

The configuration's `[vars]` entry `cells` points signoff at the emitted netlists. The proof checks signoff's
exit code and reads each row's status from the spec/table.md that signoff leaves. It judges no figure
itself. signoff exits 1 when a row is missed, so an exit of 1 with a whole table is a proof with unmet rows.
Any other failure, a table without one of the benches' rows, or a line that does not read, is an error. The
ngspice runs are counted from the command files that signoff leaves beside each run, and a run counts only
when its log shows that ngspice began an analysis. A deck that stopped while it was read, as on a missing
model file, is not counted. A proof in which no run got that far is an error, and one in which signoff gave
a row no figure prints the first error line of signoff's log. A whole proof takes 210 runs: 55 each of hold,
write and read (15 points and 40 samples), and 45 of leak.

Both `llatrit prove` and `llatrit size` look for $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice before they start,
and `llatrit size` also for the kit's klayout folder, which the crossings' layouts need. The search itself
needs only build/tables, so without this check a missing kit would show only after the search.

`llatrit size` proves the sizing it finds, and calls it met only when every binding row is met in the proof.
Whether or not it is met, the sizing and its record are written. The record gives each row's limit, guard
band, predicted worst figure and point, proven worst figure and point, and status as signoff gave it, and it
names every unmet row with its best figure. The command then exits non-zero. The area rows need a layout, so
they are judged by `signoff run` on the sized variant, which CI runs. The record counts the proof's runs and,
in its table of proofs, the runs of every proof, crossing and refinement, which add up to the sizer's total.

`make size` ends with `llatrit summary sizing/sized.toml` (llatrit/summary.py), which prints the sizing's
file and record, its area from the area model and as drawn, every row of its proof with the worst figure,
point and status from the table that signoff left in build/prove/sized, and the folders of its netlists and
layout. It holds no figure to a limit, and it refuses a proof whose netlists are not those of the sizing.

## The sizer's modules

The sizer's modules import one another in one direction. At the bottom, llatrit/search_settings.py reads
sizing/search.toml, with the signoff points of its studies from llatrit/bench_points.py, and llatrit/score.py
scores a candidate on the equations and gives the figures that a record predicts. The proof
(llatrit/prove.py) and the trials on ngspice (llatrit/trials.py) sit above them, and above those the search
(llatrit/search.py), the choice study (llatrit/choices.py) and the refinement (llatrit/refine.py).
llatrit/sizer.py runs them in turn for `llatrit size` and writes the record, and llatrit/study.py and
llatrit/summary.py sit beside it. tests/test_imports.py holds these layers and fails on a module that imports
one above its own, or on a cycle.

## Predictions beside proofs

doc/predictions.md sets the predicted hold margin, restoring current, hold current and read margin beside
`signoff sim` over the committed prediction cases (`make beside`).

## The sizer's sizing

The area model prices a sizing with every body on its rail and one finger per device on the dense two-row cell
(doc/layout.md), stacks included, and every other on the row floorplan. The choice study searched one choice,
every body on its rail with no stacks, and found 29.43 um2 in 704 evaluations. Its other 15 trials drew 13
choices whose least areas lie above that: 32.12 to 35.27 um2 for the three with every body on its rail and
some stacks, priced on the dense cell, and 100.64 to 124.12 um2 for the ten with a mid-rail body, priced on
the row floorplan. It drew the first choice twice more. sizing/sized.md lists the trials. The sizing met every binding row in
its first proof and at both crossings, so no refinement ran. `make size JOBS=4` on four cores took about
4 minutes on this machine, the device tables included, with one proof of 210 ngspice runs and 6 runs at the
crossings. `make bench` times one candidate at about 0.45 s on one core, at best of seven, against the 0.1 s
of the architecture notes' budget.

On the row floorplan the same search had found N3 at 0.61 um and 78.48 um2. The dense cell prices width
differently: a device's width sets its row's height and its length the row's width, and the rows share one
width. So the search ends one grid step narrower in N3, with every other size the same, and the dense cell is
29.43 um2, 2.7 times smaller. The devices P1, N1, P2, N2, N4 and TN sit at their least size. N3 and P4 carry
the restoring current of state 0, and P3 and TP the +1 read, which the read-time guard holds to 4.5 ns on
45 fF.

| row | limit | predicted worst | proven worst (schematic) |
|---|---|---|---|
| hold_margin | at least 100 mV | 489.5 mV (fs 125 C) | 492.0 mV (fs 125 C) |
| mc_hold_margin | at least 50 mV | 558.2 mV (tt 27 C, no mismatch) | 535.2 mV (tt sample 6) |
| restore_current | at least 1000 nA | 5014.6 nA (ss -40 C) | 5331 nA (ss -40 C) |
| hold_current | at most 1000 pA | 4.25 pA (ff 27 C) | 4.10 pA (ff 27 C) |
| writes | 6 of 6 | 6 | 6 |
| read_flips | 0 | 0 | 0 |
| area | at most 250 um2 | 29.43 um2 (area model) | judged on the layout by signoff run |

These figures come from the `make size` run on the dense cell's area model. The sized variant is signed off on
its RC-extracted dense layout by CI beside the first variant. doc/montecarlo.md and doc/crossings.md hold the
500-sample Monte Carlo and the crossings of the earlier sizing, with N3 at 0.61 um on the row floorplan; the
crossings of this sizing on its dense layout are in sizing/sized.md.

## The equations against ngspice alone

The study below was run before the dense cell, when every sizing was priced on the row floorplan; its areas
are row-floorplan areas, and it has not been run again.

`make study` (llatrit/study.py) sets the sizer beside an optimiser that sees only ngspice, for the same
objective and search space, with three seeds each (20261224, 20261225 and 20261226) and the same cap of 1500
ngspice runs. The objective is the least area that meets every binding row in the proof. The space is the
body of N1, N3 and P2, a stack of one or two gates for each device, and each device's finger width, length
and fingers within the bounds of sizing/search.toml.

- **The sizer** is `llatrit size` with the seed changed: the choice study and the searches on the equations,
  then the proofs in turn, the crossings and any refinement.
- **Optuna alone** is a TPE study with the same seed over the whole space. Every trial is a `signoff sim` of
  the benches at the points where the rows were worst in the proofs of the first, rail and sized sizings:
  hold, write and read at ss and -40 C, hold and read at fs and 125 C, and leak at ff and 27 C. That is six
  ngspice runs a trial. A trial that signoff finds met there, and that is smaller than the best proven so
  far, is proven whole at once (210 runs). A trial costs its area when met, and otherwise 10^4 for each row
  missed, less as the row's figure moves the way its limit points.

The ngspice runs are counted from the command files that signoff leaves in each run folder. Runs at the
crossings and in a refinement are counted after the proof they follow.

| Seed | Sizer: runs to first proven sizing | Sizer: best proven, um2 | Optuna alone: runs to first proven sizing | Optuna alone: best proven, um2 | Optuna alone: trials | Ratio of runs to the first proven sizing |
|---|---|---|---|---|---|---|
| 20261224 | 210 | 78.48 | 402 | 219.31 | 145 | 1.9 |
| 20261225 | 210 | 78.48 | 426 | 242.31 | 145 | 2.0 |
| 20261226 | 210 | 78.48 | none within 1500 | none | 215 | over 7.1 |

![Least proven area against ngspice runs](search_study.png)

The plot and doc/search_study.csv are generated by `llatrit study --summary` from the run folders that
`llatrit study --cores 2` (seed 20261224 of optuna alone, and the sizer) and `--cores 3` left on this
machine. The sizer spent 440 to 442 runs in all, the second proof included.

The sizer's first proof is its sizing, met at 210 runs. Optuna alone needs about twice as many runs for its
first proven sizing, with one seed none at all, and its best is 2.8 to 3.1 times the sizer's area after 1500
runs. Most of its trials miss a row or are over the 250 um2 area bound, and its proven sizings sit near that
bound. The equations save the ngspice runs by ruling out nearly all of the space before the first
simulation. Their own cost is 678 evaluations on the equations, about 5.5 minutes on one core.

One thing favours optuna alone in this comparison: its trials are judged at three points, chosen with the
hindsight of the three proofs. Two things weigh against it: it proves every improvement at once, however
small, which spends 210 runs each time, and 1500 runs is a small budget for a space of 30 sizes.

## Known weaknesses

- The search finds a good sizing, not the least one. With 20 generations in place of 8, and no growth
  step, a trial run found the rail-body option at 78.01 um2, with N3 and P4 shared differently and P3 and TP
  a little wider. For the rrm option the search stops at 92.73 um2, where the rail sizing's sizes with N3 at
  0.6 um, P4 at 1.0 um and TP at 0.4 um meet every guard band at 88.4 um2 on the equations. The polish only
  shrinks, so it cannot trade width from one device of the mid path to the other.
- A choice is left unsearched on its area with every device at its least size. That this area is a bound on
  every candidate is checked on 20 drawn candidates (tests/test_search.py), not proven for the floorplan.
  Optuna is given that least area for such a choice, which is below what a search would find, so the TPE
  model sees those choices as a little better than they are.
- The choice study's 16 trials try 14 of the 8192 choices (8 body options and 1024 stack patterns), and
  only 4 patterns of the rail-body option. Its least-area bound, not the sampling, is what rules the rest
  out, and it is searched for only the choices that the TPE sampler happens to draw.
- The equations' write and read are static. The write inside a 10 ns select pulse, and the spread over
  mismatch, are left to the proof, the crossings and the refinement on ngspice. The refinement has met one
  real miss, the write at the cold crossing, which widening one device mended. A miss that needs two devices
  changed at once is left to the TPE trials that follow the one-at-a-time ones.
- The refinement judges its trials at one point with the supply 0.1 V below the miss. It does not look at
  how much faster one met trial writes than another of the same area.
