# Power-up peak, attempt 2

This attempt lets HOLD follow the supply from the start of the ramp.

## What changed

| Part | Attempt 1 | Attempt 2 |
|---|---|---|
| RH | from HOLD | from HOLDD, which MHDP 1/0.5 and MHDN 0.5/0.5 buffer inside buf_out |
| HOLD pull-up | none | CHU, a 20 × 20 µm MIM from HOLD to VDD |

## Run and figure

`signoff sim signoff/kaulin.toml powerup --corner ss_cold,tt --at code=2 --at
tramp=1e-5,1e-3`: 6.35 mV at ss_cold on the 1 ms ramp, 0.96 mV on the 10 µs ramp. The
sign-off run (`signoff run signoff/kaulin.toml`) reads 6.35 mV at worst over the five
corners, three codes and two ramps, and 0.66 mV at worst outside ss_cold. The row is met.
