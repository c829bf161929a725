# The cell's benches

Four ngspice decks in benches/ measure every row of the cell's specification. Each prints its figures as
`name = value` and `signoff run` judges them. Where a figure needs more than a few lines of control language,
a post step in llatrit reads what the deck wrote and prints it (llatrit/hold.py for the hold bench,
llatrit/outcomes.py for the leak and read benches). Every bench that starts from a stored state sets every
node of that state and shows that it held.

| bench | cell | figures | rows |
|---|---|---|---|
| hold | trit_buffer | margin_neg_mv, margin_mid_mv, margin_pos_mv, margin_min_mv, and restore_*_na for the same states | hold_margin, mc_hold_margin, restore_current |
| write | trit_cell | writes_ok, and for each transition source_*_v, pushed_*_v, level_*_v and settle_*_ns | writes, mc_writes |
| read | trit_cell | flips, outcome_errors, margin_mv, swing_pos_mv, swing_neg_mv, read_time_pos_ns, read_time_neg_ns, and each read cell's trip points | read_flips, mc_read_flips, read_outcomes, mc_read_outcomes |
| leak | trit_cell | hold_current_*_pa, hold_current_max_pa, current_sum_pa, x_*_mv, states_held | hold_current, states_held |

## Hold

The open-loop transfer of trit_buffer gives the three hold margins, and the loop closed and forced gives the
N-curve and each state's restoring current. The architecture notes give the definitions, and design review
R1 and R5 explain why both are read.

## Write

One cell is written -1, then 0, +1, -1, +1, 0 and -1, each with a 10 ns select pulse and the bitline driven
through 1 kohm onto 60 fF. A transition counts only when X was within a tenth of the supply of its source
level 1.1 ns before its pulse (source_*_v), before the driver moves and before a SELB that opens early
(design review R4) can reach X. Its settle time, the last moment X was outside the target's band, is printed
only then.

After release, with both selects idle, a current of 0.5 uA moves X toward the middle of the supply for 10 ns
and then back for 10 ns, and X is read after each move has settled (pushed_*_v, then level_*_v). The
transition is written when both lie within a tenth of the supply of the target. A held X comes back to within
microvolts, since half the restore limit cannot take a cell that meets restore_current over its lobe. A
floating X stays where the current left it. The cell without P3 is kicked to 3.37 V by SELB's edge, inside
the band, and the first move takes it to 2.7 V.

The first move goes toward the middle, up for -1 and 0 and down for +1. Pushed the other way, a floating +1
runs into the drain junctions above the supply, which at 125 C clamp it at 3.62 V, still inside the band.
Design review R19 first asked for 0.1 uA for 2 ns. That is 0.2 fC, which moves the 8 fF of X by 25 mV, and
the cell without P3 passed it.

## Read

Three cells hold -1, 0 and +1 on 60 fF bitlines, a 16-row column, precharged to the mid rail. The precharge
opens at 1 ns and the select pair moves to the read level for 10 ns. Two more cells hold -1 and +1 on 45 fF,
a 9-row column, for the read times. After the read each cell's X is forced through a switch, which is open
at 1 Tohm during the read, and swept, so that every cell's trip points come from its own stages and carry
its own mismatch.

| figure | meaning |
|---|---|
| flips | stored states whose X ends nearer another level |
| outcome_errors | stored states whose bitline at the end of the read is not at least a tenth of the supply below the mid rail for -1, above it for +1, or within a tenth of it for 0 |
| margin_mv | least distance between X and the nearer trip point of its own stages during the read |
| swing_pos_mv, swing_neg_mv | how far the +1 and -1 reads take a 60 fF bitline from the mid rail in 10 ns |
| read_time_pos_ns, read_time_neg_ns | time from the select's edge until a 45 fF bitline passes its cell's own upper or lower trip point; not printed when it never does |

The sizer holds both read times to 5 ns at every point (design review R22), 4.5 ns on the equations.

## Leak

Each of three cells has its own supplies and bitline source, so its currents are read apart. Each state is
set with a nodeset on X, v1, v2 and na, the values of the ON/OFF table, and solved by an operating point.
With X alone set, a failed first solve falls back to gmin stepping, which drops the nodesets, and three cells
then land on one point. states_held counts the cells whose X is within a tenth of the supply of its level.

## Time steps

The write and read transients take steps of at most 50 ps, and the read's forced sweep steps X by 5 mV.
Against the earlier 20 ps (write), 10 ps and 1 mV (read), `signoff sim` of both benches on the extracted
sized cell at the fifteen corner points and 40 Monte Carlo samples moved the read margin by at most 0.03 mV,
a swing by 0.19 mV, a read time by 3 ps and a settle time by 55 ps, and no count. On one core the read bench
now runs in 1.4 s instead of 5.3 s and the write bench in 1.4 s instead of 3.1 s. The hold sweep keeps its
1 mV step: at 2 mV one Monte Carlo sample's margin moved by 2 mV, more than the grid alone explains.

## Broken cells

tests/test_broken.py breaks copies of the sized cell and runs them through `signoff sim` at tt on the
schematic. Each row that counts failures fails when the function it counts is taken away.

| cell | fails |
|---|---|
| P4 removed, no mid path | states_held (the cell meant to hold 0 sits at another level) and restore_current |
| TN removed, no n-channel access | read_outcomes and mc_read_outcomes (the -1 read moves its bitline by under 10 mV), and writes |
| P3 removed, +1 floating | writes, at every temperature |
| tests/cases/leak_lost_state.toml at ff | nothing: all three states held, 16 pA, where a nodeset on X alone read 1.26 uA |
