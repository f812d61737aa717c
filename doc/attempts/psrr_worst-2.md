# Worst PSRR, attempt 2

This attempt filters the well of buf_out's input pair.

## What changed

| Part | Attempt 1 | Attempt 2 |
|---|---|---|
| buf_out pair well | VDD | 1 MΩ of res_high_po (five 0.35/200 segments) with one 20/20 gate (about 3.4 pF) to VSS |

## Run and figure

`signoff sim signoff/kaulin.toml psrr line_step --corner
tt,ss_cold,ff_hot,sf_lv_hot,fs_hv_hot` on the extracted core: 37.8, 37.8, 36.9, 36.8 and
37.1 dB. The row is met. After buf_ref's input filter was cut to two gates
(doc/attempts/core_startup-1.md), the sign-off run reads 36.9 to 37.9 dB.
