# Full-scale drift, attempt 1

The sign-off run of the resized core (commit 8435a75, `signoff run signoff/kaulin.toml`,
extracted core) missed the drift row at fs_hv_hot with 6062 ppm/C. The drift bench powers
the circuit up at every temperature from −40 to 125 C, and at −40 and −30 C OUT stayed at
0.3 mV.

## Cause

A transient of the drift deck at fs, 1.98 V, −40 C, with the core's nets saved, showed the
PMOS generator oscillating: VRP swung between 0.6 and 1.6 V, PRDY toggled, and HOLD stayed
high. The stacked NMOS units load GNP more, and with C2 at 80 × 80 µm behind RZ2 the PMOS
loop kept too little margin where the nfets are fast and cold. `signoff sim
benches/core_budget.toml core_ring --schematic --corner fs_hv_cold` gave 78 % on D4P and
17 % on GNP, where tt gave 0.1 %.

## What changed

| Part | Before | Attempt 1 |
|---|---|---|
| C2 | 80 × 80 µm MIM | 100 × 100 µm MIM |

## Run and figure

The same ringing run at the sixteen corners of signoff/kaulin.toml and
benches/crossings.toml gives at most 0.14 % on VRP and GNP and at most 11.0 % on VRN and
GPN. With the change the drift bench, `signoff sim signoff/kaulin.toml drift --corner
tt,ss_cold,ff_hot,sf_lv_hot,fs_hv_hot` on the extracted core, gives 12.2, 34.4, 32.0, 38.1
and 14.0 ppm/C, and the row is met at every corner.
