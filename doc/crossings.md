# Crossing runs at 3.0 V

Outside CI, each bench is run once at the two crossings that the ranges allow: slow and cold (ss, -40 C)
and fast and hot (ff, 125 C), both with the supply at 3.0 V and the mid rail at 1.5 V. Nothing runs above
3.3 V, the rating of the hv devices (design review R8). The cell has no passive devices, so the crossing of
passives against transistors does not apply.

The runs below are of the first sizing (sizing/first.toml) on the extracted netlists of the first layout:

    signoff sim signoff/trit_cell.toml hold write read leak --corner ss --samples 0 --at temp=-40 --at vdd=3.0
    signoff sim signoff/trit_cell.toml hold write read leak --corner ff --samples 0 --at temp=125 --at vdd=3.0

| figure | limit | ss, -40 C, 3.0 V | ff, 125 C, 3.0 V |
|---|---|---|---|
| hold.margin_min_mv | at least 100 | 716.4 | 677.2 |
| hold.restore_min_na | at least 1000 | 5906 | 14883 |
| write.writes_ok | 6 of 6 | 6 | 6 |
| slowest settle, ns | | 1.47 (+1 to 0) | 1.21 (+1 to 0) |
| read.flips | at most 0 | 0 | 0 |
| read.margin_mv | | 594.0 | 515.3 |
| leak.hold_current_max_pa | at most 1000 at 27 C | 0.0098 | 589.1 |
| leak.current_sum_pa | under 1 % of the largest | 5.4e-05 | 3.5e-05 |

Every row holds at both crossings, so none becomes a row of its own. The hold current at ff and 125 C is
not judged by the specification, which asks for it at 27 C only. At 589 pA it is the largest leakage seen,
and it is well over the 100 pA stretch row.
