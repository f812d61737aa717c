# Worst PSRR, attempt 3

With the long mirror units and the headroom sense (schematic of commit ca351d1), the worst
PSRR from 10 Hz to 10 MHz missed its 30 dB limit at ss_cold.

## The miss

`signoff sim signoff/kaulin.toml supply drift psrr stab_out stab_ref startup powerup dip
line_step function stab_core startup_core --schematic --corner
tt,ss_cold,ff_hot,sf_lv_hot,fs_hv_hot --samples 0` gave 21.8 dB at ss_cold, near 20 to
40 kHz, and at least 38 dB at the other corners. benches/core/headroom.sp gave M3N 11 mV
above V_DSAT at ss_cold, so the NMOS loop kept little gain there to reject the supply.

## What changed

| Part | Before | Attempt 3 |
|---|---|---|
| PMOS mirror units | three 6/20 in series | three 10/20 in series, for less V_SG |
| MP3, MSN1 | 2/20, three 4.3/20 | 3.33/20, three 7.2/20, at the new W/L |
| M3N | 4/4 | 8/4, deeper in weak inversion |
| MS1 | 8/4 | 8/2, to keep the start-up within its limit with the larger GPN |

## Run and figure

`benches/core/headroom.sp` in `make core-budget` then gives M3N 94.9 mV above V_DSAT at
ss_cold. The sign-off run with C2 grown to 100 × 100 µm (doc/attempts/drift-1.md),
`signoff run signoff/kaulin.toml` on the extracted core, meets the row at every corner:
37.6 dB at tt, 37.5 dB at ss_cold, 36.7 dB at ff_hot, 36.6 dB at sf_lv_hot and 37.0 dB at
fs_hv_hot. `make crossings` gives 31.0 dB at ss, 1.62 V, −40 C with low resistors, where
M3N keeps 43.5 mV, and at least 34.6 dB at every other crossing.
