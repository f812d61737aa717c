# Long full-scale spread

Written by scripts/spread_long.py from the run of `make spread-long`, `signoff sim signoff/kaulin.toml spread --corner tt --samples 300`, on the extracted core with the other blocks as schematics. Do not edit.

| Draw | Samples | Mean (V) | Sigma (mV) | Sigma over mean (%) | 90 % interval of sigma |
|---|---|---|---|---|---|
| seeds 1 to 300 | 300 | 0.50430 | 2.026 | 0.4017 | ±6.7 % |
| seeds 1 to 40, the draw of the fullscale_spread row | 40 | 0.50418 | 1.995 | 0.3956 | ±18.6 % |
