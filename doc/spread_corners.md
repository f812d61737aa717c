# Full-scale spread at the corners

Written by scripts/spread_corners.py from the runs of `make spread-corners`, `signoff sim signoff/kaulin.toml spread --corner CORNER --samples 100` at each corner (seeds 1 to 100), on the extracted core with the other blocks as schematics. Do not edit.

The corners are those of signoff/kaulin.toml and its locked limits, and every corner draws the same seeds. The window is that of the locked row taps_range, 0.45 to 0.55 V. With 100 samples, the 90 % interval of each sigma is ±11.7 %.

| Corner | Samples | Mean (V) | Sigma (mV) | Sigma over mean (%) | Mean − 3 sigma (V) | Mean + 3 sigma (V) | Inside 0.45 to 0.55 V |
|---|---|---|---|---|---|---|---|
| sf_lv_hot | 100 | 0.46665 | 1.955 | 0.419 | 0.4608 | 0.4725 | yes |
| fs_hv_hot | 100 | 0.54005 | 1.975 | 0.366 | 0.5341 | 0.5460 | yes |
| ss_cold | 100 | 0.50972 | 2.141 | 0.420 | 0.5033 | 0.5161 | yes |
| ff_hot | 100 | 0.50484 | 1.940 | 0.384 | 0.4990 | 0.5107 | yes |

Mean ± 3 sigma lies inside 0.45 to 0.55 V at 4 of 4 corners. The lowest edge is 0.4608 V at sf_lv_hot, and the highest 0.5460 V at fs_hv_hot.
