# Crossings, attempt 1

This attempt re-centres the reference core so that full scale stays inside 0.45 to 0.55 V at
every corner of `make crossings`, and bounds the overshoot of the start-up. It is the design
that xschem/vref_core.sch holds. Every figure below comes from the schematic netlists in
ngspice with the kit models, through `signoff sim` on the committed benches.

## What changed

The first cut paired an nfet_01v8 generator with a pfet_01v8_lvt one. The lvt threshold
moves by +145 and −154 mV at sf and fs, and both terms of VREF = K_n·V_Gn − K_p·V_Gp move
the same way there, so full scale fell to 0.446 V at sf and rose to 0.567 V at fs. This
attempt uses a pfet_01v8 generator device in low inversion, where its temperature slope is
steep, so a small K_p cancels the drift of the nfet term and the pfet's ±39 mV shift counts
little. The nfet generator stays near 7 µA per square, where its own slope is small.

| Part | First cut | Attempt 1 |
|---|---|---|
| M4N | nfet_01v8 0.66/20, 204 nA | nfet_01v8 2/20, 680 nA (6.8 µA per square) |
| M4P | pfet_01v8_lvt 1.1/8, 119 nA | pfet_01v8 8/4, 151 nA (75 nA per square) |
| PMOS mirror on GPN | units 3/15: MP1 5, MP2 1, MP3 4, MP4 6, MP5 3 | half units 3.5/10: MP1 4, MP2 2, MP3 4, MP4 4, MP5 2 |
| NMOS mirror on GNP | units 1/16: MN1 8, MN2 2, MN3 4, MN4 3, MN5 3 series pairs | half units 1/16: MN1 16, MN2 2, MN3 8, MN4 4, MN5 2 |
| N of the generators | 5 and 4 | 2 and 8 |
| R1, R2, R3 (100 µm segments and trim) | 16 + 10 µm, 27 + 40 µm, 10 + 23 µm | 12, 17 + 60 µm, 10 + 10 µm |
| I_n, I_p at tt | 1.02, 0.49 µA | 1.36, 1.21 µA |
| V_Gn, V_Gp at tt | 0.784, 0.636 V | 0.778, 1.015 V |
| K_n, K_p, error gain G | 0.763, 0.136, 1.17 | 0.842, 0.144, 1.28 |
| M3N, M3P | 2/4, lvt 0.5/20 | 4/4, lvt 1/20 |
| C1, C2 | 66 × 66, 55 × 55 µm | 80 × 80, 80 × 80 µm |
| start-up | MS1 lifts D4N from VDD, MS2 pulls D4P to VRT, both on SU | SU clamped by MSC1 and MSC2, MS1 fed through MSE once V_Gp is up, MS2 a current sink on SUC, MSB biases BN while SU is high |
| added | | CV 50 × 50 µm on VREF, RF (10 segments) and CF 50 × 50 µm on the sink gates |

Every mirror group now has an even count of half-width units, so each can share the centre
of one row pair.

## Start-up

In the first cut MS1 lifted D4N to about 1 V, above its 0.76 V working point, and held it
there until the PMOS generator ran. The NMOS loop then drove VRN to 1.5 V, and the K_n term
arrived before the K_p term, so VREF reached about 1.05 V and OUT 0.58 V at tt and 0.77 V
at ff_hot. The start-up now brings the PMOS generator up first and stops each kick short of
its working point. The buffers then still overshot while their bias rose together with
VREF, which the small early bias of MSB, the filter RF and CF and the capacitor CV remove.

The table gives the overshoot, 100·(max − final)/final, of OUT after the 10 µs ramp
(startup.dat of the startup bench) and of VREF after the 10 µs and 1 ms ramps
(startup_core.dat of the startup_core bench), from the crossing run below. The startup bench
ends at 600 µs, before a 1 ms ramp ends, so OUT is not measured on the 1 ms ramp here.

| Corner | OUT, 10 µs (%) | VREF, 10 µs (%) | VREF, 1 ms (%) |
|---|---|---|---|
| tt | 0.00 | 0.00 | 0.04 |
| ss_cold | 0.00 | 0.00 | 0.04 |
| ff_hot | 0.00 | 0.00 | 0.08 |
| ss_cold_rlow | 0.00 | 0.00 | 0.04 |
| ff_hot_lv | 0.00 | 0.00 | 1.45 |
| ff_hot_lv_rhigh | 0.00 | 0.00 | 0.05 |
| sf_typ | 0.00 | 0.00 | 0.05 |
| sf_lv_cold | 0.00 | 0.00 | 0.05 |
| sf_hv_cold | 2.71 | 0.00 | 0.05 |
| sf_lv_hot | 0.00 | 0.00 | 0.05 |
| sf_hv_hot | 0.00 | 0.00 | 0.05 |
| fs_typ | 0.00 | 0.00 | 0.04 |
| fs_lv_cold | 0.00 | 0.00 | 0.04 |
| fs_hv_cold | 0.00 | 0.00 | 0.04 |
| fs_lv_hot | 0.00 | 0.00 | 0.04 |
| fs_hv_hot | 0.00 | 0.00 | 0.04 |

At sf_hv_cold OUT rises while VREF is still 0 V, because buf_ref and buf_out lift their
outputs for a few microseconds when their bias first arrives. That is the largest overshoot
left, 2.7 % against the 5 % bound.

## The run

```
make netlist
make -j2 crossings CROSSING_CORES=2
signoff sim signoff/kaulin.toml drift --corner tt --samples 0 -j 1 --out build/run/final/drift_tt
signoff sim signoff/kaulin.toml drift --corner ss_cold --samples 0 -j 1 --out build/run/final/drift_ss_cold
signoff sim signoff/kaulin.toml drift --corner ff_hot --samples 0 -j 1 --out build/run/final/drift_ff_hot
signoff sim signoff/kaulin.toml spread --corner tt --samples 40 -j 4 --out build/run/final/spread
signoff sim signoff/kaulin.toml linearity supply --corner tt --samples 20 -j 4 --out build/run/final/linearity
signoff sim signoff/kaulin.toml supply --corner tt --samples 0 -j 1 --out build/run/final/supply
```

`make crossings` runs function, stab_ref, stab_out, psrr, stab_core, startup_core and
startup at the three CI corners and the 13 crossings, and writes doc/crossings.md.

## Full scale at every crossing

No row of doc/crossings.md is missed. Full scale spans 0.4658 to 0.5402 V over all sixteen
corners, against 0.446 to 0.567 V for the first cut.

| Corner | First cut (V) | Attempt 1 (V) |
|---|---|---|
| tt | 0.5039 | 0.5037 |
| ss_cold | 0.5063 | 0.5077 |
| ff_hot | 0.5088 | 0.5050 |
| ss_cold_rlow | 0.5317 | 0.5371 |
| ff_hot_lv | 0.5081 | 0.5036 |
| ff_hot_lv_rhigh | 0.4788 | 0.4658 |
| sf_typ | 0.4497, missed | 0.4688 |
| sf_lv_cold | 0.4513 | 0.4677 |
| sf_hv_cold | 0.4534 | 0.4707 |
| sf_lv_hot | 0.4462, missed | 0.4662 |
| sf_hv_hot | 0.4472, missed | 0.4677 |
| fs_typ | 0.5597, missed | 0.5387 |
| fs_lv_cold | 0.5572, missed | 0.5358 |
| fs_hv_cold | 0.5588, missed | 0.5386 |
| fs_lv_hot | 0.5666, missed | 0.5387 |
| fs_hv_hot | 0.5671, missed | 0.5402 |

The resistor crossings now set the low and high ends together with sf and fs. Low
resistors at ss, 1.62 V, −40 C raise full scale to 0.537 V, and high resistors at ff,
1.62 V, 125 C lower it to 0.466 V, because the nfet generator near 7 µA per square sits in
strong inversion, where its V_G moves most with its current.

## CI rows at the three CI corners

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| supply_current (µA) | ≤ 40 | 27.57 | | |
| drift (ppm/C) | ≤ 200 (stretch 100) | 7.50 | 16.69 | 37.82 |
| dnl, 20 samples (LSB) | ≤ 0.5 | 0.028 worst | | |
| inl, 20 samples (LSB) | ≤ 1 | 0.105 worst | | |
| fullscale_spread, 40 samples | ≤ 1.333 % | 1.063 % | | |
| psrr (dB) | ≥ 26 | 44.46 | 41.37 | 48.04 |
| pm_out (deg) | ≥ 55 | 75.39 | 80.65 | 68.33 |
| settle (µs) | ≤ 200 | 50.78 | 89.13 | 36.77 |
| function_typ (%) | ≤ 2 | 0.053 | | |
| function_corners (LSB) | ≤ 1 | 0.0011 | 0.0009 | 0.0084 |
| taps_range (V) | 0.45 to 0.55 | 0.5037 | 0.5077 | 0.5050 |
| pm_ref (deg) | ≥ 45 | 69.77 | 73.67 | 64.92 |
| core_ringing (%) | ≤ 23 | 4.77 | 7.92 | 1.77 |
| core_startup, 10 µs / 1 ms (µs) | ≤ 100 | 40.21 / 0 | 78.61 / 0 | 26.23 / 0 |

The full-scale spread rose from 0.83 % in the first cut, mostly because the error gain G
rose from 1.17 to 1.28.
