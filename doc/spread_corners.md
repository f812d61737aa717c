# Full-scale spread at the corners

Written by scripts/spread_corners.py from the runs of `make spread-corners`, `signoff sim signoff/kaulin.toml spread --corner CORNER --samples 100` at each corner (seeds 1 to 100), on the extracted core with the other blocks as schematics. Do not edit.

The corners are those of signoff/kaulin.toml and its locked limits, and every corner draws the same seeds. The window is that of the locked row taps_range, 0.45 to 0.55 V. With 100 samples, the 90 % interval of each sigma is ±11.7 %.

| Corner | Samples | Mean (V) | Sigma (mV) | Sigma over mean (%) | Mean − 3 sigma (V) | Mean + 3 sigma (V) | Inside 0.45 to 0.55 V |
|---|---|---|---|---|---|---|---|
| sf_lv_hot | 100 | 0.46631 | 4.531 | 0.972 | 0.4527 | 0.4799 | yes |
| fs_hv_hot | 100 | 0.54031 | 4.770 | 0.883 | 0.5260 | 0.5546 | no, above 0.55 V |
| ss_cold | 100 | 0.50775 | 6.168 | 1.215 | 0.4892 | 0.5263 | yes |
| ff_hot | 100 | 0.50514 | 4.543 | 0.899 | 0.4915 | 0.5188 | yes |

Mean ± 3 sigma lies inside 0.45 to 0.55 V at 3 of 4 corners. The lowest edge is 0.4527 V at sf_lv_hot, and the highest 0.5546 V at fs_hv_hot.
