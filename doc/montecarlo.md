# Monte Carlo with 500 samples

`make mc VARIANT=...` runs `signoff sim signoff/trit_cell.toml hold read write -D variant=... --samples 500` on
the extracted netlists of the variant's layout. The samples come from the kit's mismatch libraries at the
typical corner, with signoff's fixed seeds. The corner rows run alongside at their 15 points. CI runs the
specification's 40 samples instead.

## The sized variant

This is sizing/sized.toml at commit 3a4a95c, every body on its rail, drawn as the dense two-row cell with its
own tap strip (doc/layout.md) and extracted with wire resistance and capacitance (parasitics = "rc"). The run
was

    taskset -c 5,6,7 make mc VARIANT=sized JOBS=3

in a clone of that commit, which rebuilt the netlists and the layout first. It took 631 s on three
cores, while a CI run used two others. `llatrit datasheet --summarise build/mc/sized` wrote its figures to
doc/montecarlo_sized.csv, from which doc/datasheet.md takes them.

| row | limit | over 500 samples | spread |
|---|---|---|---|
| mc_hold_margin (hold.margin_min_mv) | at least 50 mV | least 519.7 mV (sample 290) | 519.7 to 588.6 mV, mean 558.4 mV, sigma 12.3 mV |
| hold.restore_min_na, no row | | least 7201 nA (sample 144) | 7201 to 8665 nA, sigma 246 nA |
| mc_read_flips (read.flips) | at most 0 | 0 in every sample | |
| mc_read_outcomes (read.outcome_errors) | at most 0 | 0 in every sample | |
| read.margin_mv, no row | | least 245.9 mV (sample 43) | 245.9 to 336.5 mV, sigma 15.4 mV |
| read.read_time_pos_ns, no row | | greatest 3.56 ns (sample 226) | 3.08 to 3.56 ns, sigma 0.07 ns |
| read.read_time_neg_ns, no row | | greatest 2.56 ns (sample 436) | 2.16 to 2.56 ns, sigma 0.07 ns |
| read.swing_pos_mv, no row | | least 1579 mV (sample 320) | 1579 to 1611 mV |
| mc_writes (write.writes_ok), stretch | 6 of 6 | 6 in every sample | |

The least hold margin sits 3.1 sigma below the sample mean and 470 mV above the 50 mV limit. Every read
leaves its outcome on the bitline, with the +1 read swinging at least 1579 mV of the 1650 mV to the supply,
and the read margin is taken against each sample's own trip points. Every sample writes all six transitions.
The slowest is -1 to +1, which settles in 0.78 to 1.23 ns over the samples, and +1 over 0 takes 0.68 to
1.13 ns. The write bench steps by 50 ps, so each settle time lies on a 0.05 ns grid, and +1 to -1 lands in
the same step in every sample.

The run that this section gave before was of the sizing on the row floorplan, with N3 at 0.61 um, and on the
write and read benches' finer steps. Against it the least hold margin moved from 517.0 to 519.7 mV, the least
read margin from 245.0 to 245.9 mV and the slowest +1 read from 3.44 to 3.56 ns, and +1 over 0 went from 0.91
to 1.51 ns to 0.68 to 1.13 ns. We have not split these between the layout, N3 and the step.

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
