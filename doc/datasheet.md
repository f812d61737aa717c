# Kaulin datasheet

Kaulin is a 6-bit programmable set-point reference for the regulators of a PMIC, on
SKY130 with MOS devices and poly resistors only. You set a static 6-bit code, and OUT
gives code × 8 mV (504 mV at code 63) into the 10 pF input of a regulator, and stays stable
with any load from 5 to 30 pF. It runs from 1.62 to 1.98 V over −40 to 125 C and draws
28.4 µA at typical.

A CTAT-CTAT reference core makes VREF = 0.512 V from an nfet_01v8 and a pfet_01v8
threshold generator whose temperature slopes cancel. A unity-gain Miller amplifier
(buf_ref) copies VREF onto the top of a 64-segment res_high_po string, an NMOS
pass-transistor tree picks the tap that the code selects, and a second Miller amplifier
(buf_out), compensated for 10 pF, drives OUT. The core is drawn in Magic, with its mirrors
in common-centroid rows, and its layout is 380.9 × 404.8 µm. The amplifiers, the string,
the tree and the code decoder are schematics. Every output is untrimmed.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| CODE0 .. CODE5 | input | static set-point code, CODE0 is the LSB |
| OUT | output | code × 8 mV, for a capacitive load of 5 to 30 pF (10 pF typical) |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | −40 to 125 C |
| Load on OUT | 5 to 30 pF to VSS, 10 pF typical, with no DC current |
| CODE0 .. CODE5 | CMOS levels, low at VSS and high at VDD, held static |
| Code range | 2 to 63 |

Each code pin enters a sky130_fd_sc_hd buf_4 and an inv_1 of the decoder, as synthesis
mapped it (doc/decoder.md). Every bench drives them through
1 kΩ, with 1 ns edges or following the supply, and loads OUT with a capacitor alone (10 pF,
and 5 to 100 pF in the load runs), so a resistive load on OUT is not characterised.

The figures below are taken at these corners. The first three are those of the
specification. The two skewed ones run beside them in every sign-off, because the full
scale moves most with the process skew.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nominal |
| ss_cold | ss | 1.62 | −40 | high |
| ff_hot | ff | 1.98 | 125 | low |
| sf_lv_hot | sf | 1.62 | 125 | nominal |
| fs_hv_hot | fs | 1.98 | 125 | nominal |

## Using Kaulin

Connect VDD and VSS, tie each code pin to VSS or VDD, and connect OUT to the regulator's
input. While the supply comes up, OUT is held at VSS until both threshold generators of
the core are in range and VREF has settled, and it then rises once to its set-point. On
10 µs and 1 ms supply ramps at codes 2, 32 and 63, into 10 pF, OUT never stands more than
6.2 mV above its final value, and it lies within 1 % of that value (1 LSB at code 2) at
most 151 µs after the end of the ramp (see the power-up curves). Into 10 pF your regulator
can therefore follow OUT from the start, because the set-point that it sees is never high.
Into 30 pF, the top of the load range, OUT passes its final value on power-up, so a
regulator that follows it sees a set-point above its final value for a while. No row of
the sign-off covers power-up into more than 10 pF.

If the supply dips far enough to starve the core, OUT is held at VSS again and rises once
the supply is back and the core has settled, as the section on brown-outs below gives. A
step of the supply between 1.62 and 1.98 V in 1 µs moves OUT by at most 5.2 mV, and supply
ripple from 10 Hz to 10 MHz reaches OUT attenuated by at least 34.1 dB at the five corners
of the tables below. At two process crossings it is attenuated less (see Process crossings).

Full scale is untrimmed. It lies within 1.2 % of 504 mV at tt, ss_cold and ff_hot, and
moves with the process skew to 0.467 V at sf and 0.540 V at fs. OUT follows the code on
a straight line from zero to the full scale, so the step of one code is the full scale
divided by 63, which is 7.41 mV at sf_lv_hot and 8.57 mV at fs_hv_hot.

Mismatch spreads the full scale by 0.40 % (one sigma, 300 samples at tt, on the circuit
before the brown-out hold) and by 0.39 % in the 40 samples of the sign-off. With 100
samples at each skewed corner, mean ± 3σ spans 0.461 to 0.473 V at sf_lv_hot and 0.534 to
0.546 V at fs_hv_hot, so every tap stays inside 0.45 to 0.55 V (corner spread run).

Codes 0 and 1 lie outside the range that is characterised. buf_out recovers slowly from
them: if you step the code from 0 to 2, OUT settles on code 2 more slowly than after the
steps of the code-change table below. The code is meant as a static pin. If you change it
while Kaulin runs, OUT settles at the new set-point within 17 µs, as the section on code
changes below gives.

## Load range

buf_out is compensated for the 10 pF input of a regulator. If you add a filter capacitor
on that input, keep the whole load on OUT between 5 and 30 pF. Over that range buf_out
keeps a phase margin of at least 48.8° at tt, ss_cold and ff_hot, and into 30 pF at least
48.8° at all five corners (ff_hot is the lowest). The sign-off holds the margin into 30 pF
to at least 45° at every corner (row pm_out_30pf), beside the 55° into 10 pF of the
specification. Above 30 pF the margin keeps falling, to 39.2° at 50 pF and 28.2° at
100 pF at ff_hot, and such a load is not supported.

| Load (pF) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 5 | 82.6 | 87.5 | 76.5 |
| 10 | 75.6 | 80.9 | 68.6 |
| 20 | 64.2 | 69.8 | 56.7 |
| 30 | 56.2 | 61.7 | 48.8 |
| 50 | 45.8 | 50.9 | 39.2 |
| 100 | 33.5 | 37.6 | 28.2 |

The table gives the phase margin in degrees at code 63, from the stab_out bench on the
extracted core with the load as the only change. `make load-range` runs it and writes
doc/load_range.md and the curve below. At sf_lv_hot and fs_hv_hot the margin reads 78.5°
and 80.0° at 5 pF (`signoff sim signoff/kaulin.toml stab_out --corner sf_lv_hot,fs_hv_hot
--at cload=5e-12`) and 51.9° and 53.2° at 30 pF (row pm_out_30pf of the sign-off). At the fifteen other process
crossings of benches/crossings.toml it is at least 48.9° into 30 pF, at ff_hot_lv (`make
crossings`).

![Phase margin of buf_out against load](pm_load.png)

## Brown-outs

The core watches its own headroom. While the PMOS mirror leaves M3N too little V_DS, or
either threshold generator is out of range, the core raises HOLD, and buf_out holds OUT at
VSS. The hold has hysteresis in the supply, so a supply that sits at the threshold cannot
toggle it, and it releases only after the supply is back and the core has settled. A bound
stops the NMOS loop's error node D4N from winding up while OUT is held, so the core is back
at its working point soon after the supply.

| Corner | Hold trips below (V) | Hold releases above (V) | Hysteresis (mV) |
|---|---|---|---|
| tt | 1.479 | 1.525 | 46.1 |
| ss_cold | 1.540 | 1.579 | 38.8 |
| ff_hot | 1.395 | 1.453 | 58.6 |
| sf_lv_hot | 1.405 | 1.452 | 47.1 |
| fs_hv_hot | 1.351 | 1.420 | 68.7 |

The levels come from the hold_threshold bench (`signoff sim benches/hold_threshold.toml
hold_threshold` at the five corners, extracted core), which ramps VDD from the corner's value
down to 1.0 V in 1 ms and back in 1 ms and reads VDD where HOLD rises and falls. The release
level includes the hold's delay after the supply is back, so on a faster return the supply
stands higher when OUT is released.

A dip from the corner's supply to any level from 1.0 to 1.6 V, 20 or 100 µs long, leaves OUT
at most 6.30 mV above its value before the dip (fs_hv_hot, 1.375 V, 100 µs), and OUT is
back within 1 % at most 93.4 µs after the dip ends. A slow brown-out, 100 µs down to 1.0 to
1.6 V, 100 µs there and 100 µs back, leaves OUT at most 2.21 mV above its value (fs_hv_hot,
1.3 V). The table of electrical characteristics gives each corner. Dips that stay above the
trip level lift OUT by a few mV at the hot corners, because M3N's current falls with its V_DS
even in saturation and the loop raises D4N by a few mV to make up for it.

After the hold releases, OUT rises from VSS to its set-point at up to 0.15 V/µs, after a
dip as after power-up (release_slope_v_us of the dip, dip_depth, brownout and powerup benches
in the sign-off run). Your regulator sees its set-point rise once, never above its value.

## Code changes

If you step the code while Kaulin runs, OUT moves into 10 pF to the new set-point and passes
it by at most 0.03 mV at tt, ss_cold and ff_hot (table below). A low-pass of about 1.6 µs
between the tap tree and buf_out's input keeps buf_out out of slew, so an upward step comes
up on its new set-point, at most 0.01 mV beyond it at any of the five corners, into 10 pF.
Into 30 pF, the top of the load range, a large upward step overshoots its new set-point by a
large share of the step, and no row of the sign-off covers code steps into more than 10 pF.
OUT settles within half an LSB (4 mV) of its final value after at most 11.3 µs on an upward
step and 13.5 µs on a downward one at tt, ss_cold and ff_hot, and 17.0 µs at worst over the
five corners (63 to 2 at fs_hv_hot, the code-step rows).

| Step | Settling, tt (µs) | Overshoot, tt (mV, %) | Settling, ss_cold (µs) | Overshoot, ss_cold (mV, %) | Settling, ff_hot (µs) | Overshoot, ff_hot (mV, %) |
|---|---|---|---|---|---|---|
| 2 to 63 | 8.92 | 0.00, 0.00 | 11.26 | 0.00, 0.00 | 7.37 | 0.00, 0.00 |
| 32 to 63 | 7.66 | 0.00, 0.00 | 9.76 | 0.00, 0.00 | 6.37 | 0.00, 0.00 |
| 2 to 32 | 9.43 | 0.00, 0.00 | 11.33 | 0.00, 0.00 | 7.79 | 0.00, 0.00 |
| 63 to 2 | 11.76 | 0.00, 0.00 | 13.48 | 0.00, 0.00 | 10.88 | 0.00, 0.00 |
| 63 to 32 | 9.52 | 0.02, 0.01 | 11.47 | 0.01, 0.00 | 7.88 | 0.03, 0.01 |
| 32 to 2 | 8.79 | 0.00, 0.00 | 9.86 | 0.01, 0.00 | 8.50 | 0.00, 0.00 |

Each figure comes from the code_step bench (benches/code_step.sp) on the extracted core,
which `make code-steps` runs once for each step with `signoff sim benches/code_step.toml
code_step --corner tt,ss_cold,ff_hot --at code_before=A --at code_after=B`, and writes
doc/code_steps.md. The bench powers up at the first code with a 10 µs supply ramp, steps
the code pins through 1 kΩ with 1 ns edges at 300 µs, and follows OUT into 10 pF for
150 µs more. Settling counts from the step until OUT stays within 4 mV of its final value.
Overshoot is how far OUT goes beyond that final value, above it on an upward step and below
it on a downward one, in mV and as a share of the move of OUT. A downward step takes
longer because OUT falls at a steady rate, about 50 mV/µs at tt, so its time grows with
the size of the step.

## Where the figures come from

Every figure comes from ngspice with the kit's models. The whole-circuit benches simulate
the reference core as its netlist extracted from the layout (capacitance only) and the
other blocks as their schematic netlists, with estimated wire loads between the blocks.
This datasheet calls that netlist the extracted core. The model's figures come from the
Python model of `doc/model.md`, which takes its parameters from block runs on the same
netlists, and each says so. The decoder's figures come from its RTL and from the stock
OpenROAD flow.

| Run | Command | Netlist |
|---|---|---|
| sign-off | `signoff run signoff/kaulin.toml`, as CI (`.ci/run`) runs it | extracted core |
| curves | `make figures` (the noise curve drawn by its plot step from the run of `make model`) | extracted core, and the model for the noise |
| model | `make model`, the model bench of the sign-off at tt | model, from block runs on the extracted core |
| long spread | `make spread-long` (see doc/spread_long.md) | extracted core |
| corner spread | `make spread-corners` (see doc/spread_corners.md) | extracted core |
| core runs | `signoff sim signoff/vref_core.toml core --corner tt,ss_cold,ff_hot` and `signoff run signoff/vref_core.toml --only drc,lvs`, on the same circuits | the core alone, extracted |
| core budget | `make core-budget` (see doc/error_budget.md) | the core alone, schematic |
| crossings | `make crossings` (see doc/crossings.md) | extracted core |
| cold start-up | `signoff run signoff/kaulin_hv_cold.toml`, as CI runs it: the startup bench at 20 ns steps at tt, ff and fs, 1.98 V, −40 C with high resistors and capacitors | extracted core |
| load range | `make load-range` (see doc/load_range.md) | extracted core |
| code steps | `make code-steps` (see doc/code_steps.md) | extracted core |
| resistor noise | `signoff sim benches/res_noise.toml res_noise --corner tt,ss_cold,ff_hot --samples 0` | the kit's model of one res_high_po unit |

The curves run gave the same drift, PSRR, settling, power-up, dip and line step figures
as the sign-off at tt, ss_cold and ff_hot, to every printed digit.

## Electrical characteristics

Each value is at full-scale code (63) unless the figure says otherwise. Mismatch rows
use fixed seeds at tt. Limits are the specification's, except the overshoot row, the
rows of power events, dip depth, brown-out and code steps and the phase margin into 30 pF,
which are the project's own. The power-up and dip rows give the
worst case over their codes and ramps at each corner.

| Figure | Limit | tt | ss_cold | ff_hot | sf_lv_hot | fs_hv_hot | Run, bench |
|---|---|---|---|---|---|---|---|
| Supply current (µA) | ≤ 40 | 28.4 | | | | | sign-off, supply |
| Full-scale drift, box method, −40 to 125 C (ppm/C) | ≤ 200 (stretch 100) | 14.5 | 37.5 | 29.7 | 40.2 | 11.6 | sign-off, drift |
| DNL over codes 2 to 63, worst of 20 mismatch samples (LSB) | ≤ 0.5 | 0.026 | | | | | sign-off, linearity |
| INL over codes 2 to 63, worst of 20 mismatch samples (LSB) | ≤ 1 | 0.099 | | | | | sign-off, linearity |
| DNL and INL without mismatch (LSB) | | 0.0007, 0.0020 | | | | | curves, linearity |
| Full-scale sigma over mean, 40 mismatch samples | ≤ 1.333 % (project ≤ 0.5 %) | 0.392 % | | | | | sign-off, spread |
| PSRR at 1 kHz (dB) | ≥ 26 | 48.0 | 45.0 | 51.1 | 49.2 | 50.7 | sign-off, psrr |
| Worst PSRR from 10 Hz to 10 MHz (dB) | ≥ 30 | 37.1 | 34.1 | 35.9 | 36.1 | 37.7 | sign-off, psrr |
| Output buffer phase margin into 10 pF (°) | ≥ 55 | 75.6 | 80.9 | 68.6 | 71.3 | 72.7 | sign-off, stab_out |
| Output buffer phase margin into 30 pF (°) | ≥ 45 | 56.2 | 61.7 | 48.8 | 51.9 | 53.2 | sign-off, stab_out |
| Settling within 1 % after a 10 µs supply ramp (µs) | ≤ 200 | 103.0 | 123.2 | 106.6 | 120.0 | 128.8 | sign-off, startup |
| Start-up overshoot of OUT (%) | ≤ 5 | 0.02 | 0.00 | 0.00 | 0.00 | 0.00 | sign-off, startup |
| Power-up peak of OUT above its final value, codes 2, 32 and 63, 10 µs and 1 ms ramps (mV) | ≤ 8 | 0.46 | 6.20 | 0.46 | 0.38 | 0.45 | sign-off, powerup |
| Power-up settling within 1 % (1 LSB at code 2) from the ramp's end, same cases (µs) | ≤ 200 | 106.5 | 134.5 | 101.9 | 118.7 | 150.6 | sign-off, powerup |
| Dip peak of OUT above its value before a dip to 1.0 V, codes 2 and 63 (mV) | ≤ 8 | 0.0003 | 0.0011 | 0.0001 | 0.0104 | 0.0000 | sign-off, dip |
| Dip recovery within 1 % from the dip's end, codes 2 and 63 (µs) | ≤ 200 | 74.7 | 87.1 | 77.9 | 81.9 | 124.8 | sign-off, dip |
| Peak of OUT above its value before a dip to 1.000 to 1.600 V (25 mV steps), 100 µs, code 63 (mV) | ≤ 8 | 3.73 | 1.71 | 6.02 | 3.16 | 6.30 | sign-off, dip_depth |
| Recovery within 1 % after the same dips (µs) | ≤ 200 | 65.3 | 71.2 | 73.8 | 73.4 | 93.2 | sign-off, dip_depth |
| Peak of OUT above its value before the same dips, 20 µs (mV) | ≤ 8 | 2.65 | 1.37 | 4.30 | 2.40 | 4.37 | sign-off, dip_depth |
| Recovery within 1 % after the 20 µs dips (µs) | ≤ 200 | 64.5 | 69.8 | 73.6 | 73.3 | 93.4 | sign-off, dip_depth |
| Peak of OUT above its value before a slow brown-out to 1.0 to 1.6 V (50 mV steps, 100 µs down, there and back) (mV) | ≤ 8 | 1.33 | 0.55 | 1.98 | 0.87 | 2.21 | sign-off, brownout |
| Recovery within 1 % after the brown-out (µs) | ≤ 200 | 10.7 | 35.4 | 0 | 35.2 | 13.7 | sign-off, brownout |
| Overshoot of OUT above its new set-point, steps 2 → 63, 32 → 63, 2 → 32 (mV) | ≤ 8 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | sign-off, set_point_step |
| Settling within half an LSB after those steps and the same down (µs) | ≤ 20 | 11.8 | 13.5 | 10.9 | 13.9 | 17.0 | sign-off, set_point_step |
| Largest move of OUT for supply steps between 1.62 and 1.98 V in 1 µs (mV) | ≤ 8 | 5.2 | 5.2 | 5.2 | 5.0 | 4.6 | sign-off, line_step |
| Worst error at codes 2, 32 and 63 (% of 504 mV) | ≤ 2 | 0.113 | | | | | sign-off, function |
| Codes 2 and 32 against the line from zero to code 63 (LSB) | ≤ 1 | 0.0014 | 0.0008 | 0.0082 | 0.0067 | 0.0485 | sign-off, function |
| Full-scale output (V) | 0.45 to 0.55 | 0.5046 | 0.5100 | 0.5050 | 0.4668 | 0.5402 | sign-off, function |
| Reference buffer phase margin (°) | ≥ 45 | 65.6 | 68.6 | 61.8 | 63.8 | 63.8 | sign-off, stab_ref |
| Core loop ringing after a 20 nA step (%) | ≤ 23 | 7.7 | 11.3 | 11.0 | 7.3 | 6.3 | sign-off, stab_core |
| Core settling after 10 µs and 1 ms supply ramps (µs) | ≤ 100 | 57.9, 0 | 94.8, 0 | 41.1, 0 | 66.6, 0 | 48.4, 0 | sign-off, startup_core |
| Full-scale sigma over mean, model | ≤ 1.333 % | 0.412 % | | | | | model, model bench |
| Model against the 40-sample run, abs(model/run − 1) | ≤ 0.25 | 0.049 | | | | | model and sign-off, goal model_sigma_error |
| Full-scale sigma over mean, 300 mismatch samples, circuit before the brown-out hold | | 0.402 % | | | | | long spread, spread |
| Offset sigma of buf_ref and of buf_out (mV) | | 1.08, 1.00 | | | | | model, model bench |
| Sigma of the string INL, largest over codes (LSB) | | 0.032 at code 32 | | | | | model, model bench |
| Full-scale drift, model (ppm/C) | | 12.7 | | | | | model, model bench |
| Output noise density at 1 kHz, estimate from .noise (nV/√Hz) | | 478 | | | | | model, model bench |
| Output noise from 0.1 to 10 Hz, estimate from .noise (µV rms) | | 12.3 | | | | | model, model bench |

Every row is met at every corner where it is taken. The stretch limit of 100 ppm/C on
drift is met too. The model lies 2.4 % above the 300-sample run of the circuit before the
brown-out hold, within the ±6.7 % that a 300-sample sigma scatters (doc/model.md). The core
brings 65 % of the low-frequency noise power. Both noise figures are estimates from .noise
of the core and buffers, not measurements of a transient.

The decoder's rows run once, with no process corner.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Failures of the self-checking Icarus bench and reset test | 0 | 0 | sign-off, logic |
| Routing and DRC violations of the decoder's flow | 0 | 0 | sign-off, flow |
| Worst setup slack, slow and fast corners, 5 % derate (ns) | ≥ 0 | 18.08 | sign-off, flow |
| Worst hold slack, slow and fast corners, 5 % derate (ns) | ≥ 0 | 0.33 | sign-off, flow |

The reference core alone is judged in its own configuration, signoff/vref_core.toml,
with VREF loaded by buf_ref's input devices and its bias outputs by the buffers' bias
diodes. Its layout has no error in the kit's DRC and matches its schematic in LVS.

| Figure of the core alone | Limit | tt | ss_cold | ff_hot | Run | Netlist |
|---|---|---|---|---|---|---|
| VREF settling after a 10 µs supply ramp (µs) | ≤ 100 | 48.1 | 85.5 | 39.7 | core runs | extracted |
| VREF settling after a 1 ms supply ramp (µs) | ≤ 100 | 0 | 0 | 0 | core runs | extracted |
| VREF overshoot on the 10 µs and 1 ms ramps (%) | | 0.00, 1.60 | 0.00, 1.08 | 3.25, 1.89 | core runs | extracted |
| VREF after start-up (V) | | 0.5124 | 0.5180 | 0.5129 | core runs | extracted |
| VREF sigma over mean, 300 mismatch samples | | 0.288 % | | | core budget | schematic |
| Core supply current with both bias sinks (µA) | | 10.46 | 9.95 | 10.85 | core budget | schematic |

The core runs are `signoff run signoff/vref_core.toml`. The core budget rows come from
`make core-budget` on the core's schematic (doc/error_budget.md). VREF overshoots its final
value on the 1 ms ramp at all three corners and on the 10 µs ramp at ff_hot while the hold
keeps OUT at VSS, so OUT never shows it (see the power-up rows above).

## Process crossings

The specification's ranges also allow a skewed process at either supply and either end of
the temperature range, and passives that lean against the transistors. `make crossings`
runs the shortest bench of every block at these crossings, outside CI, on the extracted
core of the present circuit, and writes doc/crossings.md, which holds every figure. The
main ones are below. Three crossings miss a row. The worst PSRR from 10 Hz to 10 MHz fails
the 30 dB row at ss_cold_rlow (25.4 dB) and at sf_lv_cold (29.6 dB), while PSRR at 1 kHz
stays above 45 dB at both. At fs_hv_cold_rlow full scale lies at 0.556 V, above the 0.45 to
0.55 V window. The startup and core start-up measures read the run's length there, and the
line-step measure refuses the run, because OUT and VREF lie outside the windows that they
accept, though the core and OUT power up and settle. All three misses read the same
on the circuit before the degenerated PMOS kick. Every other row is met at every crossing.

| Crossing | Conditions | Full scale (V) | PSRR at 1 kHz (dB) | Worst PSRR to 10 MHz (dB) | Output buffer phase margin (°) | Settling (µs) | Overshoot (%) | Line step (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C, nominal resistors | 0.5046 | 48.0 | 37.1 | 75.6 | 103.0 | 0.02 | 5.2 |
| ss_cold | ss, 1.62 V, −40 C, high resistors | 0.5100 | 45.0 | 34.1 | 80.9 | 123.2 | 0.00 | 5.2 |
| ff_hot | ff, 1.98 V, 125 C, low resistors | 0.5050 | 51.1 | 35.9 | 68.6 | 106.6 | 0.00 | 5.2 |
| sf_lv_hot | sf, 1.62 V, 125 C, nominal resistors | 0.4668 | 49.2 | 36.1 | 71.3 | 120.0 | 0.00 | 5.0 |
| fs_hv_hot | fs, 1.98 V, 125 C, nominal resistors | 0.5402 | 50.7 | 37.7 | 72.7 | 128.8 | 0.00 | 4.6 |
| ss_cold_rlow | ss, 1.62 V, −40 C, low resistors | 0.5395 | 45.3 | 25.4 (missed) | 74.6 | 92.5 | 0.00 | 6.5 |
| ff_hot_lv | ff, 1.62 V, 125 C, low resistors | 0.5043 | 50.8 | 35.3 | 68.5 | 99.2 | 0.00 | 5.2 |
| ff_hot_lv_rhigh | ff, 1.62 V, 125 C, high resistors | 0.4662 | 49.0 | 37.7 | 74.1 | 136.6 | 0.00 | 4.3 |
| fs_hv_cold_rlow | fs, 1.98 V, −40 C, low resistors | 0.5559 (missed) | 47.7 | 37.0 | 75.0 | 600.0 (missed) | 0.09 | not measured |
| sf_typ | sf, 1.8 V, 27 C, nominal resistors | 0.4696 | 47.8 | 36.8 | 75.0 | 109.7 | 0.03 | 5.4 |
| sf_lv_cold | sf, 1.62 V, −40 C, nominal resistors | 0.4699 | 45.0 | 29.6 (missed) | 76.9 | 115.7 | 0.02 | 5.7 |
| sf_hv_cold | sf, 1.98 V, −40 C, nominal resistors | 0.4713 | 46.4 | 37.4 | 77.2 | 103.5 | 0.11 | 5.7 |
| sf_hv_hot | sf, 1.98 V, 125 C, nominal resistors | 0.4676 | 49.9 | 36.8 | 71.4 | 127.1 | 0.00 | 5.0 |
| fs_typ | fs, 1.8 V, 27 C, nominal resistors | 0.5396 | 48.7 | 37.4 | 76.2 | 98.7 | 0.00 | 4.9 |
| fs_lv_cold | fs, 1.62 V, −40 C, nominal resistors | 0.5380 | 46.2 | 35.2 | 78.2 | 101.2 | 0.00 | 5.2 |
| fs_hv_cold | fs, 1.98 V, −40 C, nominal resistors | 0.5393 | 47.1 | 37.8 | 78.5 | 93.9 | 0.10 | 5.2 |
| fs_lv_hot | fs, 1.62 V, 125 C, nominal resistors | 0.5395 | 50.4 | 36.9 | 72.6 | 115.0 | 0.00 | 4.6 |
| tt_hv_cold_rhigh | tt, 1.98 V, −40 C, high resistors | 0.4934 | 46.2 | 38.3 | 80.7 | 113.8 | 0.11 | 5.1 |
| ff_hv_cold_rhigh | ff, 1.98 V, −40 C, high resistors | 0.4755 | 46.1 | 38.5 | 80.2 | 116.4 | 0.12 | 4.9 |
| fs_hv_cold_rhigh | fs, 1.98 V, −40 C, high resistors | 0.5271 | 46.5 | 38.5 | 81.4 | 109.8 | 0.10 | 4.9 |

Full scale spans 0.466 to 0.540 V over every crossing but fs_hv_cold_rlow (0.556 V).
The largest start-up overshoot is 0.12 % at ff_hv_cold_rhigh, against the limit of 5 %, and
the line step moves OUT by 6.5 mV at most, at ss_cold_rlow.

The settling column comes from the startup bench at its default steps of 0.2 µs, which can
step over a start-up cycle. With steps of 20 ns (`signoff sim benches/crossings.toml startup
--at tmax=2e-8`) OUT settles within 92.8 to 136.6 µs at each of the other nineteen
crossings, and within 109.7 to 116.3 µs at tt, ff and fs, 1.98 V, −40 C with high resistors
and capacitors, where row settle_hv_cold of `signoff/kaulin_hv_cold.toml` holds it in CI. At
ten more crossings at 1.98 V and −40 C (ss and sf with high resistors and capacitors, tt, ff
and ss with nominal ones, and all five processes with low ones) the same bench at 20 ns
steps powered up every time, and OUT settled within 81.4 to 120.0 µs at all but
fs_hv_cold_rlow, which the table keeps.

## Curves

`make figures` runs each bench below with `signoff sim signoff/kaulin.toml` in its own
folder under build/figures/, the model bench too, and draws the curves with
scripts/plot_figures.py. Each picture names the command that made it and the netlist that it simulated. `make sim`
draws the transfer curve alone.

![OUT against code at tt](transfer_tt.png)

OUT against code at tt, from the linearity bench on the extracted core without mismatch.
Each code is held for 20 µs and read at the end of its slot.

![Full-scale drift at tt, ss_cold and ff_hot](drift.png)

Full scale against temperature at tt, ss_cold and ff_hot, from the drift bench on the
extracted core. Each point is the end of its own 300 µs power-up at that temperature.

![Start-up of OUT at tt, ss_cold and ff_hot](startup.png)

OUT after a 10 µs supply ramp at tt, ss_cold and ff_hot, with the code pins ramped with
the supply, from the startup bench on the extracted core. OUT stays at VSS until the core
releases HOLD, about 100 µs after the start of the ramp at tt and ff_hot and 120 µs at
ss_cold, and then rises once to its final value. The run lasts
600 µs, and the picture shows the first 200 µs, after which OUT stays flat.

![Power-up of OUT at codes 2, 32 and 63](powerup.png)

OUT after a 10 µs supply ramp at codes 2, 32 and 63, at tt, ss_cold and ff_hot, from the
powerup bench on the extracted core (`make figures`). At every code OUT is held at VSS and
then rises once. In the first microseconds of the ramp, before the hold takes it, OUT
follows the supply through device capacitances by up to 14.4 mV at ss_cold, below the
16.2 mV of code 2 there. The 1 ms ramps of the sign-off are not drawn; their worst case is
6.2 mV above the final value at code 2 and ss_cold.

![OUT through a supply dip](dip.png)

OUT at codes 63 and 2 while VDD falls from the corner's value to 1.0 V in 1 µs at 400 µs,
stays there for 20 µs and returns in 10 µs, at tt, ss_cold and ff_hot, from the dip bench
on the extracted core. The generators leave their range in the dip, so HOLD pulls OUT to
VSS, and OUT rises again once both are back.

![OUT through supply steps](line_step.png)

OUT at code 63 while VDD moves from the corner's value to 1.62 V at 300 µs, steps to
1.98 V at 400 µs and back at 600 µs, 1 µs each way, at tt, ss_cold and ff_hot, from the
line_step bench on the extracted core. OUT moves by at most 5.2 mV (ss_cold) and settles
within 0.5 mV of its new level in at most 74 µs (ss_cold), 1.5 mV higher at 1.98 V than at
1.62 V at ss_cold.

![PSRR at tt, ss_cold and ff_hot](psrr.png)

PSRR against frequency from 10 Hz to 10 MHz at tt, ss_cold and ff_hot, from the psrr bench
on the extracted core. It is −20·log10 of the ratio of OUT to the VDD ripple. The rejection
falls from its low-frequency value to its lowest, 34.1 to 37.1 dB, between 25 and 65 kHz,
peaks near 250 kHz, where two ripple paths cancel, and has a second minimum of 41.3 to
43.0 dB between 1.1 and 1.6 MHz, before it rises again toward 10 MHz.

![Output noise density at tt](noise_tt.png)

Output noise density at code 63 and tt from 0.1 Hz to 1 MHz, from the model bench. It is
an estimate from .noise of the core and of both buffers, each carried to OUT through the
gains that follow it. Below about 1 kHz the density falls as 1/√f, the flicker noise of
the core, which brings 65 % of the noise power from 0.1 to 10 Hz.

The estimate leaves out the flicker noise of the poly resistors, because the kit's model
gives them thermal noise only. signoff loads res_high_po from the kit's combined library,
where `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice` builds it
from a head and a body resistor of ngspice. Their models set the sheet resistance, its
mismatch and its temperature coefficients, but no flicker noise parameters (kf and af),
which ngspice's resistor would accept. The file's voltage coefficient models are commented
out, so the resistance does not change with the voltage across it, and the linearity
figures leave out any bending of the string from it. The files that the corners add
(`continuous/parameters_res_nom.spice` and `rescap/res_typical__cap_typical.spice` with
its `__lin` file, or their high and low versions) set only parameters such as sheet and
contact resistances, and add nothing to the resistor's model. The run `signoff sim benches/res_noise.toml res_noise --corner tt,ss_cold,ff_hot
--samples 0` confirms this on one core unit (W 0.69 µm, L 100 µm, 47.6 kΩ at tt) with
20 µA through it. At each corner its density is the same at 1 Hz and at 10 kHz, and equals
that of an ideal resistor of the same value (28.1 nV/√Hz at tt). Its resistance changes
by less than 1e-8 ppm/V from 0.1 V to the supply. A drawn poly resistor has flicker noise
that grows with its current, so the 0.1 to 10 Hz figure may read low by the resistors' share.

![Reference core layout](vref_core_layout.png)

The reference core as `make layout` draws it from layout/vref_core.tcl, 380.9 × 404.8 µm,
with its mirrors in common-centroid row pairs and its resistors in one interleaved array.
`make figures` redraws the picture with `make picture`.

## Not met

The sign-off plants seven slips in copies of the design and checks that a row catches
each, one of them against two rows. Four are caught: an input pair of buf_ref typed ten
times too small (model_spread), buf_out's nulling resistor shorted (pm_out_30pf, 38.2° at ff_hot), a
swapped S3 and SN3 in the decoder's RTL (logic_bench), and a common-centroid unit of the
core layout wired to the wrong device (lvs of signoff/vref_core.toml). Four are reported
as not caught by the row that they aim at. They stand in signoff/pending, which CI prints,
with the rows that three process crossings miss (see Process crossings).

| Item | State | Reason |
|---|---|---|
| Planted short of buf_out's nulling resistor, against pm_out | not caught | with the resistor shorted, the output buffer phase margin into 10 pF still reads 60.4° at tt, 62.9° at ss_cold, 55.7° at ff_hot, 58.8° at sf_lv_hot and 58.7° at fs_hv_hot, above the 55° limit. buf_out keeps that margin and is not weakened to catch it. The margin into 30 pF falls to 38.2° at ff_hot, and pm_out_30pf catches the short |
| Planted start-up release and PMOS sense blind to V_Gp | not caught | with MSD2 on GNP and PRDY comparing the NMOS current with a GNP copy, the dip peak reads at most 0.0026 mV (sf_lv_hot, code 63) against 8 mV. The NMOS sense falls in the dip as well, and HOLD keeps OUT at VSS until about 21 µs after the NMOS generator is back, by when V_Gp has returned. The hold is not shortened to catch it |
| Planted core without the bound of D4N | not caught | with MBD left out, the dip-depth peak reads as with it, at most 6.29 mV (fs_hv_hot) against 8 mV, because the saturation sense holds OUT from the onset of the windup and the hold's release outlasts the unwinding of D4N. The hold is not shortened to catch it |
| Planted Miller capacitor of buf_out typed with L = 4.2 for 42 µm, against pm_out | caught by the row, reported as not caught | pm_out reads 0° at tt and sf_lv_hot and 6.1° at ss_cold, and the measurement refuses the working point at ff_hot and fs_hv_hot (OUT − VSEL 61.2 and 6.5 mV). signoff takes a row with refused runs as an error, not a fail, so it reports the fault as not caught. signoff/pending lists it as a tool item |

The core budget also records two targets of the design plan that the core misses,
though no row of the specification depends on them. The released start-up device MS2
takes 0.65 to 0.90 % of the M4P branch current at ff, 125 C against 0.05 %, which moves
VREF by 43 to 59 µV (core_op bench of `make core-budget`, schematic), and M3N
keeps 94.9 mV above V_DSAT at ss_cold and 43.5 mV at ss, 1.62 V, −40 C with low
resistors, against 100 mV. doc/error_budget.md gives each one. The core's share of the
full-scale sigma, 1.10 % before the mirror units were made long, is now 0.29 % against
the plan's 1.0 %.
