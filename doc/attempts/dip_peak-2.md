# Dip peak, attempt 2

This attempt stops the NMOS kick of the start-up once the NMOS generator is in range, and
delays the release of VREF and OUT until both generators are back.

## What changed

| Part | Attempt 1 | Attempt 2 |
|---|---|---|
| NMOS kick | on while SU is high | MSK 4/1, gate NRDY, in series with the kick |
| Sense sizes | MSP1 6/4, MSN2 1/20, MSN3 1/20 | MSP1 3/4 against MSP2 and MSP3 1/16 in series, MSN2 1/8 against MSN1 2.5/10, MSN3 1/8 |
| Release delay | one delay | CLAMP falls about 3 µs after PRDY and NRDY are both high (CK 6 × 6 µm), HOLDP about 40 µs later (CH 30 × 30 µm) |
| VREF | free | MVC 1/8 held VREF at VSS while CLAMP was high |

## Run and figure

`signoff sim signoff/kaulin.toml dip --corner tt,ss_cold,ff_hot,sf_lv_hot,fs_hv_hot --at
code=2,63` on the extracted core, buf_out still without its hold: OUT rose at most 0.89
to 1.20 mV above its value before the dip at code 63, and at most 0.87 mV at code 2. The
row is met.

MVC was removed again later, with CH made 20 × 20 µm (doc/attempts/core_startup-1.md).
After that change the sign-off run (`signoff run signoff/kaulin.toml`) reads 0.35 to
0.70 mV at the five corners, with buf_out holding OUT.
