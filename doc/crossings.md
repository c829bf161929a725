# Crossing runs at 3.0 V

Outside CI, each bench is run once at the two crossings that the ranges allow: slow and cold (ss, -40 C)
and fast and hot (ff, 125 C), both with the supply at 3.0 V and the mid rail at 1.5 V. Nothing runs above
3.3 V, the rating of the hv devices (design review R8). The cell has no passive devices, so the crossing of
passives against transistors does not apply.

The runs below are of the three signed-off variants, on the netlists extracted with wire resistance and
capacitance (parasitics = "rc") from the layouts that `make layout` draws:

    signoff sim signoff/trit_cell.toml hold write read leak -D variant=VARIANT --corner ss --samples 0 --at temp=-40 --at vdd=3.0
    signoff sim signoff/trit_cell.toml hold write read leak -D variant=VARIANT --corner ff --samples 0 --at temp=125 --at vdd=3.0

| figure | limit | first, ss -40 C | first, ff 125 C | rail, ss -40 C | rail, ff 125 C |
|---|---|---|---|---|---|
| hold.margin_min_mv | at least 100 | 716.4 | 677.2 | 477.3 | 481.5 |
| hold.restore_min_na | at least 1000 | 5894 | 14844 | 5830 | 14802 |
| write.writes_ok | 6 of 6 | 6 | 6 | 6 | 6 |
| slowest settle, ns | | 1.47 (+1 to 0) | 1.21 (+1 to 0) | 2.17 (+1 to 0) | 1.05 (+1 to 0) |
| read.flips | at most 0 | 0 | 0 | 0 | 0 |
| read.margin_mv | | 593.1 | 514.6 | 349.9 | 304.1 |
| leak.hold_current_max_pa | at most 1000 at 27 C | 0.0094 | 589.1 | 0.0108 | 513.9 |
| leak.current_sum_pa | under 1 % of the largest | 0.0038 | 0.0023 | 0.00036 | 0.0019 |

Every row holds at both crossings in every variant, so none becomes a row of its own. The sized variant
held only after the refinement described below. The rail variant is slower to write 0 over a +1 at ss and
-40 C (2.17 ns against 1.47 ns), still well inside the 10 ns pulse, and its read margin is smaller, as its
hold margin is.

The hold current at ff and 125 C is not judged by the specification, which asks for it at 27 C only. At
514 to 589 pA it is the largest leakage seen, and it is well over the 100 pA stretch row.

## The sized variant

The runs below are of an earlier sized sizing, drawn on the row floorplan. The current sizing, drawn as the
dense cell, is run at both crossings by `make datasheet`, and doc/datasheet.md gives its figures: the +1
read there passes its cell's trip point in 5.008 ns at ss and -40 C, just past the sizer's 5 ns bound, which
holds at 3.3 V only and is no row of the specification.

The sizing that `make size` chose, sizing/sized.toml, was run at the same two crossings on its extracted
layout, built by `make cells rebuild layout VARIANT=sized`:

    signoff sim signoff/trit_cell.toml hold write read leak -D variant=sized --corner ss --samples 0 --at temp=-40 --at vdd=3.0 -j 2 --out build/crossings/sized_ss
    signoff sim signoff/trit_cell.toml hold write read leak -D variant=sized --corner ff --samples 0 --at temp=125 --at vdd=3.0 -j 2 --out build/crossings/sized_ff

The mid rail follows the supply, at 1.5 V, since every bench takes it from an ideal source at vdd/2.

| figure | limit | sized, ss -40 C | sized, ff 125 C |
|---|---|---|---|
| hold.margin_min_mv | at least 100 | 499.0 | 485.4 |
| hold.restore_min_na | at least 1000 | 2859 | 7587 |
| write.writes_ok | 6 of 6 | 6 | 6 |
| slowest settle, ns | | 6.27 (0 to +1) | 0.91 (0 to +1, +1 to 0) |
| read.flips | at most 0 | 0 | 0 |
| read.outcome_errors | at most 0 | 0 | 0 |
| read.margin_mv | | 301.4 | 221.3 |
| read.read_time_pos_ns, 45 fF | | 4.89 | 3.45 |
| read.read_time_neg_ns, 45 fF | | 2.83 | 2.95 |
| leak.states_held | at least 3 | 3 | 3 |
| leak.hold_current_max_pa | at most 1000 at 27 C | 0.0103 | 436.0 |
| leak.current_sum_pa | under 1 % of the largest | 0.0020 | 0.0019 |

Every row holds at both crossings. These runs are of the sizing that the search found on the device tables
with 0.2 V drain steps, with the read outcomes and each cell's own trip points from the repaired read bench.
The +1 read passes its cell's trip point in 4.89 ns at ss and -40 C, inside the sizer's 5 ns bound even at
3.0 V. The write of +1 over 0 there is the slowest of any variant, at 6.27 ns of the 10 ns pulse. On the
sizing found on the finer tables (P3 at 0.62 um, N3 at 0.49 um and TP at 0.48 um) the same write took
1.87 ns. We take the wider N3, which holds X at the mid rail harder, and the 0.01 um narrower TP to be the
cause, since nothing else changed. It is met, but it is the figure to watch in the array's pattern test. The restoring
current at ss and -40 C, 2859 nA, is about half that of first, though well over the limit. At ff and 125 C
the hold current of 436.0 pA is below first's and, as for it, over the 100 pA stretch row.

### The miss that the refinement mended

The equations' optimum had TP at 0.3 um, and the run above on its extracted layout missed the writes row at
ss and -40 C with 5 of 6. The write of +1 over 0 did not land: 5 ns after the select pulse the storage node
was still at the mid rail. At 3.3 V the same write took 6.43 ns at ss and -40 C. The schematic wrote all six
at this crossing, so the wiring's resistance and capacitance made the difference. The sizer now runs both
crossings on the extracted layout of every sizing it proves, and refined this one by widening TP to 0.39 um
at no cost in area (doc/search.md). Runs at the crossings found no other miss.
