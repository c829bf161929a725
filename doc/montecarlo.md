# Monte Carlo with 500 samples

`make mc VARIANT=...` runs `signoff sim signoff/trit_cell.toml hold read write -D variant=... --samples 500` on
the extracted netlists of the variant's layout. The samples come from the kit's mismatch libraries at the
typical corner, with signoff's fixed seeds. The corner rows run alongside at their 15 points. CI runs the
specification's 40 samples instead.

## The sized variant

This is the sizing that `make size` chose, sizing/sized.toml, with every body on its rail and TP widened by
the refinement at the cold crossing. Its layout was extracted with wire resistance and capacitance
(parasitics = "rc"). The run was

    taskset -c 6,7 make mc VARIANT=sized JOBS=2

which rebuilt the netlists and the layout first. It took 1611 s on two cores.

| row | limit | over 500 samples | spread |
|---|---|---|---|
| mc_hold_margin (hold.margin_min_mv) | at least 50 mV | least 508.8 mV (sample 46) | 508.8 to 559.1 mV, mean 533.3 mV, sigma 9.0 mV |
| hold.restore_min_na, no row | | least 6667 nA (sample 220) | 6667 to 8346 nA, sigma 234 nA |
| mc_read_flips (read.flips) | at most 0 | 0 in every sample | |
| read.margin_mv, no row | | least 221.8 mV (sample 31) | 221.8 to 299.3 mV, sigma 13.4 mV |
| mc_writes (write.writes_ok), stretch | 6 of 6 | 6 in every sample | |

The least hold margin sits 2.7 sigma below the sample mean and 459 mV above the 50 mV limit. Against the rail
variant, the least restoring current is less than half (6667 nA against 14851 nA) and the least read margin
is 115 mV smaller, with a wider spread. Every sample writes all six transitions. The slowest is +1 over 0,
which settles in 0.91 to 1.39 ns over the samples, against 0.71 to 0.87 ns for rail. The same run on the
equations' optimum, before TP was widened, gave the same hold and read figures and 1.29 to 2.59 ns for this
write.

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
