# Kaulin model

The model (`model/kaulin_model.py`) predicts the full-scale spread, the buffer offsets,
the drift, the string INL and the output noise of Kaulin at code 63. It is written as the
equations of the design, and it takes every parameter from block runs of the circuit's
own cells at the corner of the run, so that it follows the extracted core and the
schematics of the other blocks without any hand-entered figure. The mismatch of each
device comes from the kit's Pelgrom terms, read from its `models_global.spice`.

## Running the model

The model is the command bench `model` of `signoff/kaulin.toml`, which lists vref_core,
buf_ref, buf_out and rstring as its cells. You run it at typical with

```
make model
```

which calls `signoff sim signoff/kaulin.toml model --corner tt --samples 0 -j 1 --out
build/model`. The row model_spread of CI runs the same bench. The command writes each
block deck of `benches/model/` into the run folder with `$SIGNOFF_HEADER`,
`$SIGNOFF_NETLIST`, `$SIGNOFF_DIR` and `$ROOT` filled in, runs it in ngspice, and stops
with exit code 1 when a simulation fails, a log reports an error, or a figure or column
is missing or unreadable. It reads the device names and sizes from `$SIGNOFF_NETLIST`,
where the extracted core numbers its devices x0, x1 and so on, and writes them into
`model_devices.spice`, which the decks include. The whole run takes about 9 minutes on
one core, 5 of them in the core's sensitivity loop over 216 devices.

Besides the printed figures, the run folder holds three tables.

| File | Content |
|---|---|
| `noise_density.csv` | output noise density at code 63, `freq_hz,out_v_per_rthz`, 0.1 Hz to 1 MHz |
| `inl_sigma.csv` | sigma of the string INL at every code from 2 to 63, in LSB |
| `sigma_terms.csv` | sensitivity, Pelgrom sigma and contribution at OUT (mV) of every device |

## Block runs

Each block deck solves the working point and powers the circuit up from 0 V in a 300 µs
transient, and stops when V_Gp of the DC point differs by more than 20 mV from the
powered-up one or the start-up is still on, because a DC solution can sit on an unstable
point of the PMOS generator. The core is loaded as in `benches/core/loads.spice`. The
buffers are biased by the core itself and fed at their input from a bench source
through 1 kΩ, at the level that the run before them found.

| Block run | Deck | Circuit | What it gives |
|---|---|---|---|
| core | `benches/model/core.sp` | vref_core | VREF, V_Gn, V_Gp, the MP4 and MN4 currents, dVREF/d(delvto) of every transistor and dVREF/dR of every resistor segment (±1 mV and ±0.1 % one device at a time), noise density at VREF |
| core_temp | `benches/model/core_temp.sp` | vref_core | VREF, V_Gn and V_Gp from −40 to 125 C in 5 C steps, each sweep end checked against a power-up at that temperature |
| buf_ref | `benches/model/buf_ref.sp` | buf_ref at unity gain into rstring, input at VREF | VTOP − VIN, V(T63)/V(VTOP), dVTOP/d(delvto) of every transistor, body and head resistance of every string segment, noise density at T63 and the gain to it, VTOP − VIN over temperature |
| buf_out | `benches/model/buf_out.sp` | buf_out at unity gain into 10 pF, input at the T63 level | OUT − VIN, dOUT/d(delvto) of every transistor, noise density at OUT and the gain to it, OUT − VIN over temperature |

The buffer sweeps hold the core on the working point of core_temp, and the model stops
when V_Gp of the core differs from it by more than 20 mV at any temperature.

## Equations

The core sums two generator currents at VREF. R3 carries I(MP4) − I(MN4), because the
buffer input draws no DC current, so the run gives the gains directly.

| Quantity | Equation |
|---|---|
| reference | VREF = K_n·V_Gn − K_p·V_Gp |
| gains | K_n = I(MP4)/I(R3)·VREF/V_Gn, K_p = I(MN4)/I(R3)·VREF/V_Gp |
| error gain | G = K_n·V_Gn/VREF = I(MP4)/I(R3) |
| full scale | V_FS = (VREF + V_OS,ref)·t_63 + V_OS,out, with t_63 = V(T63)/V(VTOP) |
| core sigma | σ_VREF² = Σ (∂VREF/∂p_i · σ_i)² over every transistor and resistor segment of the core |
| buffer offset sigma | σ_OS² = Σ (∂V_out/∂p_i · σ_i)² over every device of the buffer, at unity gain |
| string ratio | σ_t63² = [Σ_{i≤63} σ_s,i²·(1/64)² + σ_s,64²·(63/64)²]/64² |
| full-scale sigma | σ_FS² = t_63²·(σ_VREF² + σ_OS,ref²) + VTOP²·σ_t63² + σ_OS,out² |
| vfs_sigma_rel | σ_FS/V_FS |
| string INL | σ_INL(k)² = Σ_{i=3..k} σ_s,i²·(1 − m/61)² + Σ_{i=k+1..63} σ_s,i²·(m/61)², with m = k − 2 |
| drift | V_FS(T) = (VREF(T) + V_OS,ref(T))·t_63 + V_OS,out(T), box method (max − min)/(V_FS(27 C)·165 C) |
| output noise | S_OUT(f) = H_out(f)²·(H_ref(f)²·S_core(f) + S_ref(f)) + S_out(f) |

For a transistor, p_i is the kit's delvto and σ_i = A_VT/√(W·L), with the geometry factor
that the kit applies to nfet_01v8. For a resistor segment, p_i is its body resistance and
σ_i the root sum of the body term A_R·R_body/√(W·L) and the head term 6.3 %·R_head/√W,
because a change of either reaches the circuit in the same way. σ_s,i is that sigma over
the segment's resistance. The INL is taken against the line through codes 2 and 63, as
the linearity bench takes it, so the buffer offsets drop out of it. The noise of each
block is carried through the gains that follow it, H_ref from the buffer input to T63
and H_out from the buffer input to OUT, which the noise runs give as onoise over inoise.

## Parameters at tt

These are the parameters of the run `signoff sim signoff/kaulin.toml model --corner tt
--samples 0 -j 3 --out build/run/model/model`, on the extracted core, with buf_ref,
buf_out and rstring as schematics.

| Parameter | Block run | Value |
|---|---|---|
| VREF | core | 0.51258 V |
| V_Gn, V_Gp | core | 0.7781 V, 1.0155 V |
| I(MP4), I(MN4) | core | 1.366 µA, 0.301 µA |
| σ_VREF, root sum over the 216 transistors and resistor segments | core | 1.503 mV |
| V_OS,ref and σ_OS,ref | buf_ref | 0.026 mV and 1.159 mV |
| t_63 | buf_ref | 0.98437 |
| σ_s, every segment | buf_ref | 0.81 % |
| V_OS,out and σ_OS,out | buf_out | −0.017 mV and 0.996 mV |
| VREF(T) | core_temp | 0.51163 V at 125 C to 0.51260 V at −5 C |

## Figures at tt

The same run prints these figures. Every noise figure is an estimate from .noise and
carries `_est` in its name.

| Figure | Value | Meaning |
|---|---|---|
| vfs_sigma_rel | 0.420 % | full-scale sigma over mean, against the limit of 1.333 % |
| vfs_v | 0.50458 V | full scale from the block runs |
| kn, kp, error_gain | 0.8450, 0.1427, 1.283 | K_n, K_p, G |
| core_sigma_rel | 0.293 % | σ_VREF/VREF |
| core_term_mv, bref_term_mv, string_term_mv, bout_term_mv | 1.480, 1.141, 0.065, 0.995 mV | the four terms of σ_FS at OUT |
| bref_offset_mv, bref_offset_sigma_mv | 0.026, 1.159 mV | systematic offset and offset sigma of buf_ref |
| bout_offset_mv, bout_offset_sigma_mv | −0.017, 0.996 mV | the same for buf_out |
| segment_sigma_rel | 0.81 % | σ_s of one string segment |
| string_ratio_sigma_ppm | 128 ppm | σ_t63/t_63 |
| inl_sigma_lsb, inl_sigma_code | 0.0317 LSB at code 32 | largest σ_INL(k) |
| drift_ppm | 12.04 ppm/C | full-scale drift, box method |
| core_drift_ppm | 11.50 ppm/C | VREF drift, box method |
| bref_offset_drift_uv_per_c, bout_offset_drift_uv_per_c | 0.21, 0.11 µV/C | spread of each systematic offset over 165 C |
| noise_1khz_nv_rthz_est | 480 nV/√Hz | output noise density at 1 kHz |
| noise_lf_uv_rms_est | 12.9 µV rms | output noise from 0.1 to 10 Hz |
| noise_lf_core_share_est, bref, bout | 60 %, 21 %, 19 % | shares of that noise power |

The core sets 49 % of the full-scale variance, buf_ref 29 % and buf_out 22 %. With the
mirror units long and in strong inversion, no group of the core dominates: MP1, MP4, M4N,
R1 and MN4 each bring 0.5 to 0.8 mV at VREF (`doc/error_budget.md`, where the schematic
core gives a root sum of 0.29 %). The input pairs give 0.98 mV of the 1.14 mV of buf_ref
and 0.82 mV of the 1.00 mV of buf_out. `sigma_terms.csv` lists every device. The core
brings 60 % of the 0.1 to 10 Hz noise power.

## Against the transistors

`make spread-long` runs the spread bench at tt with 300 mismatch samples on the extracted
core, `signoff sim signoff/kaulin.toml spread --corner tt --samples 300 -j 3 --out
build/spread_long`, and `scripts/spread_long.py` writes the result into
`doc/spread_long.md`. It takes about 2.5 minutes on 8 cores (`make spread-long
SPREAD_CORES=8`).

| Run | Full-scale sigma over mean | Model over run |
|---|---|---|
| spread, 300 samples (seeds 1 to 300) | 0.402 % | 1.045 |
| spread, 40 samples (seeds 1 to 40, the fullscale_spread row of CI) | 0.396 % | 1.061 |

The model lies 4.5 % above the 300-sample run. The 90 % interval of a 300-sample sigma is
±6.7 %, so this bias cannot be told from zero, and no term was removed or changed after
the comparison. The run above is of the core with the long mirror units. With the earlier
core of 3.5/10 units the long run gave 1.101 % and the model lay 3.7 % above it. Before
the output hold, the generator sense and the ripple filters the long run gave 1.166 % and
the model lay 2.1 % below it; the new devices change the mismatch draw of every sample, and the model's figure
stayed at 1.141 %. The comparison was first made while the circuit still had the earlier
decoder netlist of buf_1 and inv_1 cells. That long run gave 1.182 %, and the model lay
3.5 % below it. The decoder typed out from synthesis brings other cells into the
netlist, which changes the mismatch draw of every sample, and the model's figure stayed
at 1.141 %. The model covers every device that carries DC
current on the path to OUT. The kit's mismatch terms that act at DC are delvto of each
transistor and the body and head resistance of each resistor, and the model takes all of
them. The MIM capacitors also vary, but they carry no DC current. The tap tree and the decoder carry no DC current at code 63 and are left out.
The goal model_sigma_error, |model_spread/fullscale_spread − 1|, is 0.061 against its
bound of 0.25 in the sign-off run, where the 40-sample draw reads 0.396 %.

The other figures agree with the transistor benches of the same netlists. The drift
bench gives 12.2 ppm/C at tt against the model's 12.04 ppm/C. The linearity bench gives
a worst INL of 0.089 LSB over 20 mismatch samples and 62 codes, three times the model's
largest σ_INL of 0.032 LSB.

## Planted fault

`tests/faults/bref_pair_small.patch` types the eight input pair units of buf_ref as
0.6/0.8 µm instead of 6/8 µm, a slip of the decimal point. buf_ref stays a schematic, so
the change reaches every bench. Under it, in the fault run of `signoff run
signoff/kaulin.toml`, σ_OS,ref rises to 10.06 mV and vfs_sigma_rel to 1.994 %, above the
limit of 1.333 %, so spec:model_spread fails and the fault is caught.

## Limits of the model

The sensitivities are first-order, taken at the working point of the corner, and the
model runs at tt in CI. The noise figures are estimates from .noise, because ngspice's
devices are silent in transient. They include the 1 kΩ source resistor of each buffer
run, which adds 4 nV/√Hz, and leave out the on-resistance of the tap tree. They also
leave out the flicker noise of the poly resistors. The kit's res_high_po model in
`$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice` sets no flicker
noise parameters and no voltage coefficient, so its resistors make thermal noise only, as
the run `signoff sim benches/res_noise.toml res_noise --corner tt --samples 0` shows
(doc/datasheet.md). The drift is
that of the nominal circuit, and does not include the spread of the offset drift from
mismatch.
