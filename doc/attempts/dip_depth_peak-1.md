# Dip depth and brown-out peaks, attempt 1

This record covers dip_depth_peak, dip_depth_20us_peak and brownout_peak, which one change
of the core brought in. On the circuit of commit 185455a (extracted core, `signoff sim
signoff/kaulin.toml dip_depth brownout` at the five corners) the rows missed: up to 34.0 mV
above the level before a 100 µs dip (tt, 1.400 V), 40.7 mV after a 20 µs dip (ff_hot,
1.275 V) and 24.8 mV after a slow brown-out (fs_hv_hot, 1.25 V). ss_cold met the 100 µs and
brown-out rows, the other four corners missed them, and the 20 µs row missed at all five.

## Cause

In a band of about 75 mV above the hold's trip, the PMOS mirror leaves M3N too little V_DS,
and the NMOS loop winds D4N up on C1 to keep M3N's current. On the return M3N saturates with
that gate and VRN overshoots. The headroom sense RD tripped only after 100 to 140 mV of
windup (core alone, `signoff sim benches/core_dip.toml core_brownout`).

## What changed

| Part | Before | Attempt 1 |
|---|---|---|
| Saturation sense | none | MTS 1.5/2.5 (gate D4N, source GPN) against MTP, a VRP copy of a few nA, drives SAT |
| Hold | RD and the generator senses | SAT as well, with hysteresis in the supply |
| Bound of D4N | none | MBD 1/16 to VSS, gated by WIND = not (RD or SAT) |
| MRN | 0.5/8 | wider, so that RD trips at its intended ratio |

## Run and figure

`signoff run signoff/kaulin.toml` on the merged circuit (commit 841405b and its parents,
extracted core): dip_depth_peak at most 6.11 mV (fs_hv_hot, 1.375 V), dip_depth_20us_peak at
most 4.22 mV (fs_hv_hot, 1.375 V), brownout_peak at most 2.06 mV (ff_hot, 1.2 V). All three
rows are met at every corner.
