# Monte Carlo with 500 samples

`make mc VARIANT=...` runs `signoff sim signoff/trit_cell.toml hold read write -D variant=... --samples 500` on
the extracted netlists of the variant's layout. The samples come from the kit's mismatch libraries at the
typical corner, with signoff's fixed seeds. The corner rows run alongside at their 15 points. CI runs the
specification's 40 samples instead.

## The sized variant

This is the sizing that `make size` chose, sizing/sized.toml, with every body on its rail, found on the device
tables with 0.2 V drain steps and ten body points. Its layout was extracted with wire resistance and
capacitance (parasitics = "rc"). The run was

    taskset -c 4,5,6,7 make mc VARIANT=sized JOBS=4

which rebuilt the netlists and the layout first. It took 1156 s on four cores shared with other work.

| row | limit | over 500 samples | spread |
|---|---|---|---|
| mc_hold_margin (hold.margin_min_mv) | at least 50 mV | least 517.0 mV (sample 54) | 517.0 to 595.8 mV, mean 559.4 mV, sigma 13.1 mV |
| hold.restore_min_na, no row | | least 7205 nA (sample 433) | 7205 to 8809 nA, sigma 245 nA |
| mc_read_flips (read.flips) | at most 0 | 0 in every sample | |
| mc_read_outcomes (read.outcome_errors) | at most 0 | 0 in every sample | |
| read.margin_mv, no row | | least 245.0 mV (sample 426) | 245.0 to 334.3 mV, sigma 15.1 mV |
| read.read_time_pos_ns, no row | | greatest 3.44 ns (sample 437) | 3.03 to 3.44 ns, sigma 0.07 ns |
| read.read_time_neg_ns, no row | | greatest 2.51 ns (sample 329) | 2.12 to 2.51 ns, sigma 0.07 ns |
| read.swing_pos_mv, no row | | least 1583 mV (sample 236) | 1583 to 1611 mV |
| mc_writes (write.writes_ok), stretch | 6 of 6 | 6 in every sample | |

The least hold margin sits 3.2 sigma below the sample mean and 467 mV above the 50 mV limit. Every read
leaves its outcome on the bitline, with the +1 read swinging at least 1583 mV of the 1650 mV to the supply,
and the read margin is taken against each sample's own trip points. Every sample writes all six transitions.
The slowest is +1 over 0, which settles in 0.91 to 1.51 ns over the samples. The same run on the sizing found
on the finer tables (P3 at 0.62 um, N3 at 0.49 um, TP at 0.48 um) gave a least hold margin of 525.3 mV, a
least read margin of 242.2 mV and 0.71 to 1.01 ns for that write.

## The rail variant

Made with `make mc VARIANT=rail JOBS=6` on sizing/rail.toml, every body on its rail, extracted with wire
resistance and capacitance (parasitics = "rc"). It took 534 s on six cores.

| row | limit | over 500 samples | spread |
|---|---|---|---|
| mc_hold_margin (hold.margin_min_mv) | at least 50 mV | least 520.0 mV (sample 79) | 520.0 to 560.3 mV, mean 540.8 mV, sigma 6.8 mV |
| hold.restore_min_na, no row | | least 14851 nA (sample 441) | sigma 382 nA |
| mc_read_flips (read.flips) | at most 0 | 0 in every sample | |
| read.margin_mv, no row | | least 337.0 mV (sample 373) | 337.0 to 385.4 mV, sigma 7.8 mV |
| mc_writes (write.writes_ok), stretch | 6 of 6 | 6 in every sample | |

The least hold margin sits 3.0 sigma below the sample mean and 470 mV above the 50 mV limit.

## The first sizing

Made before the layout was extracted with wire resistance, on the netlists extracted with capacitance only,
of sizing/first.toml (N1, N3 and P2 on the mid rail). It took about ten minutes on six cores.

| row | limit | over 500 samples | spread |
|---|---|---|---|
| mc_hold_margin (hold.margin_min_mv) | at least 50 mV | least 724.6 mV (sample 308) | 724.6 to 765.5 mV, sigma 7.1 mV |
| hold.restore_min_na, no row | | least 14679 nA | sigma 379 nA |
| mc_read_flips (read.flips) | at most 0 | 0 in every sample | |
| read.margin_mv, no row | | least 557.1 mV | 557.1 to 606.2 mV, sigma 8.5 mV |
| mc_writes (write.writes_ok), stretch | 6 of 6 | 6 in every sample | |

The least hold margin sits about 3 sigma below the sample mean, and still over 670 mV above the 50 mV limit.
It was not run again on the netlists with wire resistance; CI's 40 samples on those give 730.6 mV.
