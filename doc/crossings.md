# Crossing runs at 3.0 V

Outside CI, each bench is run once at the two crossings that the ranges allow: slow and cold (ss, -40 C)
and fast and hot (ff, 125 C), both with the supply at 3.0 V and the mid rail at 1.5 V. Nothing runs above
3.3 V, the rating of the hv devices (design review R8). The cell has no passive devices, so the crossing of
passives against transistors does not apply.

The runs below are of both signed-off variants, on the netlists extracted with wire resistance and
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

Every row holds at both crossings in both variants, so none becomes a row of its own. The rail variant is
slower to write 0 over a +1 at ss and -40 C (2.17 ns against 1.47 ns), still well inside the 10 ns pulse,
and its read margin is smaller, as its hold margin is.

The hold current at ff and 125 C is not judged by the specification, which asks for it at 27 C only. At
514 to 589 pA it is the largest leakage seen, and it is well over the 100 pA stretch row.
