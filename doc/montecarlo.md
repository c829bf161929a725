# Monte Carlo with 500 samples

`make mc` runs `signoff sim signoff/trit_cell.toml hold read write --samples 500` on the extracted netlists of
the first layout. The samples come from the kit's mismatch libraries at the typical corner, with signoff's
fixed seeds. The corner rows run alongside at their 15 points. CI runs the specification's 40 samples instead.

The run recorded here was made on the first sizing (sizing/first.toml) and took about ten minutes on six cores.

| row | limit | over 500 samples | spread |
|---|---|---|---|
| mc_hold_margin (hold.margin_min_mv) | at least 50 mV | least 724.6 mV (sample 308) | 724.6 to 765.5 mV, sigma 7.1 mV |
| hold.restore_min_na, no row | | least 14679 nA | sigma 379 nA |
| mc_read_flips (read.flips) | at most 0 | 0 in every sample | |
| read.margin_mv, no row | | least 557.1 mV | 557.1 to 606.2 mV, sigma 8.5 mV |
| mc_writes (write.writes_ok), stretch | 6 of 6 | 6 in every sample | |

The least hold margin sits about 3 sigma below the sample mean, and still over 670 mV above the 50 mV limit.
