# Code-step overshoot, attempt 1

On the circuit of commit 185455a (extracted core, `signoff sim signoff/kaulin.toml
set_point_step` at the five corners) the row missed at tt, ff_hot, sf_lv_hot and fs_hv_hot:
OUT passed its new set-point by up to 41.2 mV on the step 2 → 63 at ff_hot.

## Cause

The tree steps VSEL within nanoseconds, so buf_out slews on a large upward step. The fold
mirror gate TOPA is still about 40 mV high when OUT crosses its final value at ff_hot, so
MN1B keeps pulling X1 down and OUT overshoots. Three and six times the fold current cut the
overshoot only to 32.3 and 25.7 mV (`signoff sim benches/code_step.toml code_step --corner
ff_hot --at code_before=2 --at code_after=63`).

## What changed

| Part | Before | Attempt 1 |
|---|---|---|
| buf_out input | tree output on the pair gates | RIN 0.1 MΩ and CIN_0 to CIN_8 (15 pF of MIM), about 1.6 µs |

## Run and figure

`signoff run signoff/kaulin.toml` on the merged circuit: code_step_overshoot at most
0.01 mV (sf_lv_hot, 2 → 63), code_step_settle at most 17.0 µs (fs_hv_hot, 63 → 2). Both rows
are met at every corner.
