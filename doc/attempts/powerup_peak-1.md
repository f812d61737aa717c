# Power-up peak, attempt 1

This attempt holds OUT at VSS in buf_out while the core's HOLD is high. The row asks that
OUT never stands more than 8 mV above its final value on 10 µs and 1 ms supply ramps at
codes 2, 32 and 63. Before it, OUT reached 407 mV at code 2 on a 10 µs ramp at tt.

## What changed

| Part | Before | Attempt 1 |
|---|---|---|
| X1 hold | none | MHX 1/0.5 follows HG and lifts X1, so MN6 sinks MP7 and OUT sits at VSS |
| OUT switch | none | MHO nfet_01v8 20/0.5 from OUT to VSS, gate HOLD |
| Release | none | HG falls through RH (6 MΩ, from HOLD) into about 10 pF of gates, so the pull on X1 fades over about 60 µs |
| First stage | free | MHF grounds TOPA while held |
| Pair well | VDD | 1 MΩ of res_high_po with a 20/20 gate to VSS |

## Run and figure

`signoff sim signoff/kaulin.toml powerup --corner ss_cold,tt,fs_hv_hot --at code=2 --at
tramp=1e-5,1e-3` on the extracted core, with the core's HOLD: OUT peaked 15.8 mV above
its final value at ss_cold on the 1 ms ramp, and at most 4.9 mV in every other case of
that run. The row was missed at ss_cold.

RH tied HOLD to the 10 pF on HG, so HOLD stayed near VSS until VDD reached 0.58 V, while
OUT followed about 5.7 % of VDD through device capacitances. Attempt 2 frees HOLD.
