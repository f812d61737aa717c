# Kaulin

Kaulin is a 6-bit programmable set-point reference for PMIC regulators on SKY130. It
drives OUT = code × 8 mV (504 mV at code 63) into a 10 pF regulator input, from a
1.62 to 1.98 V supply over −40 to 125 C, with MOS devices and poly resistors only.

A CTAT-CTAT core makes VREF = 0.512 V from an nfet_01v8 and a pfet_01v8 threshold
generator whose temperature slopes cancel. The pfet_01v8 generator runs in low inversion,
where its slope is steep, so a small share of it cancels the drift of the nfet term and its
threshold shift at the skewed process corners counts little. A unity-gain PMOS-input Miller
amplifier copies VREF onto the top of a 64-segment res_high_po string, an NMOS
pass-transistor tree picks tap k, and a second Miller amplifier, compensated for 10 pF,
drives OUT.

A regulator follows OUT at every moment, so OUT never stands above its set-point at
power events. The core senses both threshold generators and drives an internal HOLD
signal, which keeps OUT at VSS from early in a supply ramp, and again after a supply dip,
until both generators are in range, the NMOS generator's mirror has supply headroom again
and VREF has settled. OUT then rises once to its
set-point. Supply ripple is kept off the path: the first amplifier takes VREF through a
0.4 MΩ RC filter, the input pairs of both amplifiers sit in wells filtered from VDD, and the
decoder that drives the tree's gates runs from VDD through its own RC filter.

```
        +-----------+ VREF +---------+ VTOP +---------+ T0..T63 +----------+ VSEL +---------+
 VDD -->| vref_core |----->| buf_ref |----->| rstring |-------->| tap_tree |----->| buf_out |--> OUT
        +-----------+      +---------+      +---------+         +----------+      +---------+   10 pF
          IBREF, IBOUT (1 uA bias sinks)                             ^ S[5:0] SN[5:0]
                                            CODE[5:0] --> code_decoder
```

The core's mirror units are long stacks in strong inversion, three pfet_01v8 10/20 in
series on GPN and two nfet_01v8 1/20 in series on GNP, which bring its share of the
full-scale sigma to about 0.3 %. A series resistor on each loop capacitor (RZ1, RZ2) keeps
both loops damped with the larger mirror gates.

The reference core is drawn in Magic (`layout/vref_core.tcl`), with its mirrors in
common-centroid row pairs and its resistors in one interleaved array, and every bench of
the whole circuit simulates its extracted netlist. The other blocks are schematics.

![Reference core layout](doc/vref_core_layout.png)

The picture comes from `make picture` (the layout that `make layout` draws).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| CODE0 .. CODE5 | input | static set-point code, CODE0 is the LSB, CMOS levels |
| OUT | output | code × 8 mV, for a capacitive load of 5 to 30 pF (10 pF typical) |

## Results

All figures come from the run `signoff run signoff/kaulin.toml` in ngspice with the kit
models. The reference core is its netlist extracted from the layout (capacitance only),
and buf_ref, buf_out, rstring, tap_tree and code_decoder are their schematic netlists
(code_decoder as typed out from its synthesised netlist). Mismatch rows use fixed seeds at tt. The corners sf_lv_hot (sf, 1.62 V, 125 C) and
fs_hv_hot (fs, 1.98 V, 125 C) are kept from the process crossings beside the three corners
of the specification.

| Row | Limit | tt | ss_cold | ff_hot | sf_lv_hot | fs_hv_hot |
|---|---|---|---|---|---|---|
| Supply current (µA) | ≤ 40 | 28.4 | | | | |
| Full-scale drift, box (ppm/C) | ≤ 200 (stretch 100) | 14.5 | 37.5 | 29.7 | 40.2 | 11.6 |
| DNL, 20 mismatch samples (LSB) | ≤ 0.5 | 0.026 worst | | | | |
| INL, 20 mismatch samples (LSB) | ≤ 1 | 0.099 worst | | | | |
| Full-scale sigma/mean, 40 samples | ≤ 1.333 % (project ≤ 0.5 %) | 0.392 % | | | | |
| Model full-scale sigma/mean | ≤ 1.333 % | 0.412 % | | | | |
| Model against the 40-sample run, abs(model/run − 1) | ≤ 0.25 | 0.049 | | | | |
| PSRR at 1 kHz (dB) | ≥ 26 | 48.0 | 45.0 | 51.1 | 49.2 | 50.7 |
| Output buffer phase margin (deg) | ≥ 55 | 75.6 | 80.9 | 68.6 | 71.3 | 72.7 |
| Output buffer phase margin into 30 pF (deg) | ≥ 45 | 56.2 | 61.7 | 48.8 | 51.9 | 53.2 |
| Settling after a 10 µs ramp (µs) | ≤ 200 | 103.0 | 123.2 | 106.6 | 120.0 | 128.8 |
| Start-up overshoot of OUT (%) | ≤ 5 | 0.02 | 0.00 | 0.00 | 0.00 | 0.00 |
| Worst error at codes 2, 32, 63 (% of 504 mV) | ≤ 2 | 0.113 | | | | |
| Codes 2 and 32 against the full-scale line (LSB) | ≤ 1 | 0.0014 | 0.0008 | 0.0082 | 0.0067 | 0.0485 |
| Full-scale output (V) | 0.45 to 0.55 | 0.5046 | 0.5100 | 0.5050 | 0.4668 | 0.5402 |
| Reference buffer phase margin (deg) | ≥ 45 | 65.6 | 68.6 | 61.8 | 63.8 | 63.8 |
| Core loop ringing (%) | ≤ 23 | 7.7 | 11.3 | 11.0 | 7.3 | 6.3 |
| Core settling after 10 µs / 1 ms ramps (µs) | ≤ 100 | 57.9 / 0 | 94.8 / 0 | 41.1 / 0 | 66.6 / 0 | 48.4 / 0 |
| Power-up peak of OUT above its final value, codes 2, 32, 63, 10 µs and 1 ms ramps, into 10 pF (mV) | ≤ 8 | 0.46 | 6.20 | 0.46 | 0.38 | 0.45 |
| Power-up settling of OUT from the ramp's end, same cases, into 10 pF (µs) | ≤ 200 | 106.5 | 134.5 | 101.9 | 118.7 | 150.6 |
| Dip peak of OUT above its value before the dip, codes 2 and 63 (mV) | ≤ 8 | 0.0003 | 0.0011 | 0.0001 | 0.0104 | 0.0000 |
| Dip recovery of OUT from the dip's end, codes 2 and 63 (µs) | ≤ 200 | 74.7 | 87.1 | 77.9 | 81.9 | 124.8 |
| Dip depth, 100 µs at 1.0 to 1.6 V in 25 mV steps, code 63, peak of OUT above its value before the dip (mV) | ≤ 8 | 3.73 | 1.71 | 6.02 | 3.16 | 6.30 |
| Dip depth, 100 µs, recovery from the dip's end (µs) | ≤ 200 | 65.3 | 71.2 | 73.8 | 73.4 | 93.2 |
| Dip depth, 20 µs at 1.0 to 1.6 V in 25 mV steps, code 63, peak (mV) | ≤ 8 | 2.65 | 1.37 | 4.30 | 2.40 | 4.37 |
| Dip depth, 20 µs, recovery (µs) | ≤ 200 | 64.5 | 69.8 | 73.6 | 73.3 | 93.4 |
| Slow brown-out to 1.0 to 1.6 V in 50 mV steps, 100 µs down, 100 µs there, 100 µs back, code 63, peak (mV) | ≤ 8 | 1.33 | 0.55 | 1.98 | 0.87 | 2.21 |
| Slow brown-out, recovery (µs) | ≤ 200 | 10.7 | 35.4 | 0 | 35.2 | 13.7 |
| Code steps 2 → 63, 32 → 63 and 2 → 32, overshoot of OUT above its new set-point (mV) | ≤ 8 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| Code steps up and 63 → 2, 63 → 32, 32 → 2, settling within half an LSB (µs) | ≤ 20 | 11.8 | 13.5 | 10.9 | 13.9 | 17.0 |
| Line step, largest move of OUT (mV) | ≤ 8 | 5.2 | 5.2 | 5.2 | 5.0 | 4.6 |
| Worst PSRR from 10 Hz to 10 MHz (dB) | ≥ 30 | 37.1 | 34.1 | 35.9 | 36.1 | 37.7 |

The decoder rows run once, with no process corner.

| Row | Limit | Figure |
|---|---|---|
| Decoder logic bench, failures | 0 | 0 |
| Decoder routing and DRC violations | 0 | 0 |
| Decoder setup slack, slow and fast, 5 % derate (ns) | ≥ 0 | 18.08 |
| Decoder hold slack, slow and fast, 5 % derate (ns) | ≥ 0 | 0.33 |

The project's 0.5 % bar on the full-scale sigma, the overshoot row, the rows of power
events, dip depth, brown-out and code steps, and the phase margin into 30 pF are the
project's own. The 30 pF row holds the top of the load range that the datasheet gives. The
power-up and dip rows give the worst case over their codes and ramps at each corner. Each
power-up peak is that of the 1 ms ramp (code 2 at ss_cold, code 63 elsewhere), and every
peak on the 10 µs ramp is below 0.9 mV.

A regulator follows OUT at every moment, so the rows of dip depth, brown-out and code steps
hold OUT to one LSB (8 mV) above its value before the event, and sweep the depth of the dip
instead of naming one. The core's saturation sense holds OUT while M3N lacks headroom, and its
bound stops D4N from winding up, so the worst dip leaves OUT 6.30 mV above its value (fs_hv_hot,
1.375 V, 100 µs). Into 10 pF, buf_out's input filter keeps every upward code step within
0.01 mV of its new set-point, and the slowest step (63 → 2 at fs_hv_hot) settles in 17.0 µs.
The power-up and code-step rows hold the 10 pF of the specification only. Into 30 pF, the top
of the load range, OUT passes its final value on power-up, and a large upward code step
overshoots its new set-point by a large share of the step.
Every figure of the table comes from the run `signoff run signoff/kaulin.toml` that CI made
on a clean clone of the present circuit. The core alone, extracted, is signed off by `signoff run
signoff/vref_core.toml` (DRC, LVS, extraction and core_startup), with VREF loaded by buf_ref's
input devices and the bias outputs by the buffers' bias diodes. The layout is 380.9 × 404.8 µm.

One more row of the project's own stands in `signoff/kaulin_hv_cold.toml`, which CI runs
too. It holds the settling after a 10 µs ramp at tt, ff and fs, 1.98 V, −40 C with high
resistors and capacitors, on the startup deck with steps of at most 20 ns, where the core's
start-up once cycled with the PMOS generator and OUT stayed at VSS.

| Row | Limit | tt_hv_cold_rhigh | ff_hv_cold_rhigh | fs_hv_cold_rhigh |
|---|---|---|---|---|
| Settling after a 10 µs ramp, 20 ns steps (µs) | ≤ 200 | 113.9 | 116.3 | 109.7 |

The model's figures come from its command bench at tt (`doc/model.md`), which runs the
block decks of `benches/model/` on the same extracted core. Against a 300-sample mismatch
run of the whole circuit before the brown-out hold and the input filters were added (`make
spread-long`, 0.402 %), the model lies 2.4 % high. `make spread-long` was not run again on
the present circuit.

Five planted faults fail their rows: an input pair of buf_ref typed ten times too small
(model_spread reads 1.99 %), the Miller capacitor of buf_out typed with L = 4.2 for 42 µm
(pm_out reads 0° at tt and sf_lv_hot and 6.1° at ss_cold, and the measurement refuses the
working point at ff_hot and fs_hv_hot, where OUT − VSEL is 61.2 and 6.5 mV, in the fault
run of `signoff run signoff/kaulin.toml`, so pm_out fails at all five corners, though
signoff reports the row as an error and the fault as not caught, which `signoff/pending`
lists with a reason that starts with 'tool:'), buf_out's nulling resistor
shorted, aimed at the 30 pF row
(pm_out_30pf reads 43.2° at tt, 38.2° at ff_hot, 41.4° at sf_lv_hot and 41.4° at
fs_hv_hot, and 46.2° at ss_cold), a swapped S3 and SN3 in the decoder's RTL (65 failures
of the logic bench), and a common-centroid unit of the core layout wired to the wrong
device (lvs of `signoff/vref_core.toml`).

Items that are not met are listed in `signoff/pending`, which CI prints. Three planted
faults are not caught and are listed there as misses. Without buf_out's nulling resistor
the phase margin into 10 pF stays above 55° (60.4° at tt, 55.7° at ff_hot), so pm_out
misses the short that the 30 pF row catches. With the start-up release
and the PMOS sense of the core blind to V_Gp (`tests/faults/release_blind_vgp.patch`),
OUT still rises at most 0.0026 mV in the dip, because the NMOS sense falls in the dip as well
and the hold outlasts the slow return of V_Gp. With the bound of D4N left out
(`tests/faults/core_d4n_unbound.patch`), dip_depth_peak reads as with it (at most 6.29 mV at
fs_hv_hot), because the saturation sense holds OUT from the onset of the windup and the
hold's release outlasts the unwinding of D4N.

![OUT against code at tt](doc/transfer_tt.png)

The plot comes from `make sim` (linearity bench at tt, extracted core, no mismatch).

## Process crossings

`make crossings` runs the shortest bench of every block once, outside CI, at the corners
of `signoff/kaulin.toml` and at the crossings of `benches/crossings.toml`, on the extracted
core, and writes `doc/crossings.md`. Its table comes from the present circuit. Three
crossings miss a row, as they did on the circuit before the degenerated PMOS kick, and
`signoff/pending` lists each miss. The worst PSRR from 10 Hz to 10 MHz reads 25.4 dB at ss,
1.62 V, −40 C with low resistors and 29.6 dB at sf, 1.62 V, −40 C, against 30 dB. At fs,
1.98 V, −40 C with low resistors and capacitors full scale lies at 0.556 V, above the 0.45 to
0.55 V window, so the start-up measures there read the run's length and the line-step
measure refuses the run, though OUT powers up and settles. Every other row is met at every crossing, the three at 1.98 V, −40 C with high
resistors and capacitors among them. The full scale ranges as follows.

| Crossing | Full scale (V) |
|---|---|
| sf, 1.62 to 1.98 V, −40 to 125 C | 0.467 to 0.471 |
| fs, 1.62 to 1.98 V, −40 to 125 C | 0.538 to 0.540 |
| ss, 1.62 V, −40 C, low resistors | 0.539 |
| ff, 1.62 V, 125 C, high resistors | 0.466 |
| tt, ff and fs, 1.98 V, −40 C, high resistors and capacitors | 0.493, 0.476 and 0.527 |
| fs, 1.98 V, −40 C, low resistors and capacitors | 0.556 |

The first cut of the core missed the 0.45 to 0.55 V window at every sf and fs crossing.
`doc/attempts/crossings-1.md` records the change that brought it inside.

## Using the repository

You need ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
its stock flow under `$FLOW_HOME`, Python 3 and the SKY130 PDK under `$PDK_ROOT`, and the
project's sign-off tool `signoff`, which runs the benches at every corner and judges each
figure against the locked limits. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

| Command | What it does |
|---|---|
| `make sim` | runs the linearity bench at typical and plots OUT against code to `doc/transfer_tt.png` |
| `make figures` | does what `make sim` does, then runs the drift, startup, psrr, powerup (codes 2, 32 and 63, 10 µs ramp), dip (codes 2 and 63) and line_step benches at tt, ss_cold and ff_hot and the model bench at tt, each in its own folder under `build/figures/` on 2 cores, draws the curves of `doc/datasheet.md` with `scripts/plot_figures.py`, and redraws the core layout picture (about 10 minutes) |
| `make model` | runs the model bench at typical into `build/model` (about 9 minutes on one core) |
| `make spread-long` | runs the spread bench with 300 mismatch samples at typical and writes `doc/spread_long.md` (about 2.5 minutes with `SPREAD_CORES=8`) |
| `make spread-corners` | runs the spread bench with 100 mismatch samples (seeds 1 to 100) at sf_lv_hot, fs_hv_hot, ss_cold and ff_hot, each in its own folder under `build/spread_corners/`, and writes `doc/spread_corners.md` with the mean ± 3 sigma of the full scale at each corner against 0.45 to 0.55 V (about 11 minutes with `SPREAD_CORNER_CORES=8`) |
| `make test` | builds every netlist, the decoder's synthesised netlist and the core layout from source, and runs the tests of the measurements, curves, tables, model and decoder scripts |
| `make layout` | draws the core layout into `build/layout/vref_core.gds` |
| `make picture` | writes `doc/vref_core_layout.png` from that layout |
| `make crossings` | runs the process crossings and writes `doc/crossings.md` (41 minutes for nineteen of its twenty crossings with `make -j 3 crossings CROSSING_CORES=2`, on 8 cores that carried other simulations at the time) |
| `make core-budget` | runs the core's block decks in `benches/core/` for `doc/error_budget.md` (about 11 minutes with `BUDGET_CORES=2`) |
| `make load-range` | runs stab_out at loads of 5, 10, 20, 30, 50 and 100 pF at tt, ss_cold and ff_hot in `build/load_range` on 2 cores, and writes `doc/load_range.md` and `doc/pm_load.png` (about 2 minutes) |
| `make code-steps` | runs the code_step bench of `benches/code_step.toml` for the steps 2 to 63, 32 to 63, 2 to 32 and back down at tt, ss_cold and ff_hot, each step in its own folder under `build/code_steps/` on 2 cores, and writes `doc/code_steps.md` (about 1.5 minutes) |
| `make brownout-map` | runs the dip bench at code 63 for every depth from 1.000 to 1.600 V in 5 mV steps and dip lengths of 5, 20, 100 and 500 µs, and the hold_threshold bench of `benches/hold_threshold.toml`, at the five corners in `build/brownout_map/` on `MAP_CORES` cores (2 by default), and writes `doc/brownout_map.md` and `doc/brownout_map.png` with `scripts/brownout_map.py` (2420 runs of about 4 s each, so about 20 minutes with `MAP_CORES=8`). `MAP_STEP`, `MAP_CORNERS`, `MAP_LENGTHS` and `MAP_DOC` set a coarser grid and another output |
| `make check` | runs what CI runs (`.ci/run`): installs missing tools, `make test`, `signoff run` on every configuration, and prints `signoff/pending` |

A whole `signoff run signoff/kaulin.toml` takes about 53 minutes on 8 cores, 29.1 minutes for the rows and 23.3 minutes for the planted faults, `signoff/kaulin_hv_cold.toml` 2.4 minutes for its three 20 ns start-up runs, and the whole of CI 56.4 minutes on a clean clone (the CI run of this README's results, on a machine that ran nothing else). The longest runs are the model bench (about 9 minutes on one core, run again by the planted buf_ref slip), the drift bench (34 power-up transients a corner, about 4 minutes), the 20 linearity and 40 spread samples, and the 30 power-up runs. The drift, spread and linearity decks take their transients with 2 µs, 2 µs and 1 µs largest steps, which moves the settled levels by about 10 µV against 0.5 µs.

The rows of dip depth, brown-out and code steps add 250 + 65 dip runs and 30 code-step runs, and a planted fault on the 100 µs dip-depth rows reruns 125 dip runs. The dip and code-step decks are built to be cheap. The dip starts at 300 µs, where OUT has settled within 0.014 mV at the five corners and codes 2, 32 and 63. The transient takes steps of up to 5 µs with KLU, Gear integration damps the trapezoidal ringing of the settled level, and a tight truncation tolerance (trtol = 0.25) holds from 1 µs before the dip or the code step. The table gives the ngspice time of one run on one core, from the run logs, and the wall time of `signoff sim ... -j 1` for one run, which adds about 5.5 s to prepare the extracted core once. The machine carried other simulations at the time.

| Run | Before (s) | Now (s) | `signoff sim -j 1` (s) |
|---|---|---|---|
| dip to 1.0 V, 20 µs, tt, the hold trips | 19.4 | 5.2 | 11.1 |
| dip to 1.0 V, 20 µs, ss_cold | 8.3 | 5.9 | |
| dip to 1.4 V, 100 µs, tt, the hold does not trip | 17.2 | 2.6 | 8.0 |
| dip to 1.5 V, 100 µs, tt | 21.0 | 3.0 | |
| slow brown-out to 1.4 V, tt | 22.9 | 2.8 | |
| dip to 1.3 V, 500 µs, tt (`make brownout-map`) | | 5.2 | |
| code step 2 → 63, tt | 18.6 | 2.6 | 8.8 |
| code step 2 → 63, ff_hot | 13.4 | 6.5 | |
| hold_threshold, tt | | 5.5 | 11.3 |
| stab_ref, tt (a second AC run) | 12.2 | 15.3 | |
| stab_out, tt (a second AC run) | 13.1 | 16.7 | |

Over the 104 runs of `make brownout-map MAP_STEP=0.05 MAP_CORNERS=tt,ff_hot` a dip run took 4.0 s of one core with the post script, about 5 s where the hold trips and 2.5 to 3 s where it does not. Against runs of the earlier deck at 0.25 µs largest steps, at tt, ss_cold and ff_hot for 15 cases (deep, partial and shallow dips of 20 and 100 µs, slow brown-outs, codes 2 and 63), the peak lies within 0.15 mV, the recovery within 0.32 µs, the time HOLD is high within 0.18 µs and the slope after a release within 2 %. The code-step deck reads within 0.24 mV and 0.013 µs of its earlier form at tt and ff_hot, and within 0.35 mV of a run at 20 ns steps. The 345 runs of the new rows at the five corners took 1600 s of one core (`signoff sim signoff/kaulin.toml dip_depth brownout set_point_step`, 14.4 minutes on 2 cores). With the planted fault on the 100 µs rows (125 dip runs), less the time that the cheaper deck saves on the dip rows and the fault on them, they add about 2000 s of one core, about 4 minutes on 8 cores, to the run of `signoff/kaulin.toml`, which brings CI to about 27.5 minutes. That is an estimate, not a CI run.

## Benches

Every bench drives the code pins through 1 kΩ, with 1 ns edges or following the supply, and
loads OUT with 10 pF. The stab_out bench takes its load from the parameter cload, which
the 30 pF row and `make load-range` set.
Figures that need more than a node value are computed by `scripts/measure.py` from the
data that the deck writes, and `tests/test_measure.py` checks those measurements on
known signals.

| Bench | Figure | How it is taken |
|---|---|---|
| supply | idd_ua | average supply current over the last 10 µs of a 300 µs power-up |
| drift | drift_ppm | full scale after a power-up at every 5 C from −40 to 125 C, (max − min)/(V at 27 C × 165 C), on the extracted core |
| linearity | dnl_lsb, inl_lsb | codes 2 to 63 stepped every 20 µs after power-up, end-point LSB |
| spread | vfs_v | full scale after power-up, one value a mismatch sample |
| psrr | psrr_db, psrr_worst_db | −20·log10 of OUT over VDD ripple at 1 kHz, and its lowest value from 10 Hz to 10 MHz |
| powerup | peak_mv, settle_us, release_slope_v_us | VDD and the code pins ramped from zero in 10 µs or 1 ms, at codes 2, 32 and 63: the largest excursion of OUT above its final value, the last time after the ramp that OUT lies outside 1 % of its final value (1 LSB at code 2), and the largest rise of OUT over any 1 µs after the hold releases |
| dip, dip_depth, brownout | peak_mv, recover_us, hold_us, release_slope_v_us | one deck, `benches/dip.sp`, with the rows' depths and lengths: VDD from the corner's value to vdip (1.0 V) in tdown (1 µs) at 300 µs, tdip (20 µs) there and back in tup (10 µs), the code pins following it: the largest excursion of OUT above its value before the dip, the last time after the dip that OUT lies outside 1 % of that value (1 LSB at code 2), the time HOLD stands above half of VDD from the dip on, and the largest rise of OUT over any 1 µs after the hold releases (printed only where it tripped and released). The measurement refuses a run whose OUT moves by more than 0.1 mV in the 50 µs before the dip |
| line_step | move_mv | VDD from the corner's value to 1.62 V, up to 1.98 V at 400 µs and back at 600 µs, 1 µs each way, code 63: the largest move of OUT from its value before each step |
| stab_out, stab_ref | pm_deg | loop broken at the amplifier output by a series source, 180° plus the unwrapped loop phase at unity gain, 0 outside 0 to 180°. A second AC run injects a current at the same break, and the double injection bounds the loop (below) |
| set_point_step, code_step (benches/code_step.toml) | settle_us, overshoot_mv, overshoot_pct | one deck, `benches/code_step.sp`: power-up at code A, the code pins stepped to code B at 300 µs, where the rows' parameter step = 100 A + B names the step (263 is 2 → 63), and code_before and code_after name both codes for `make code-steps`: the last time OUT lies more than 4 mV from its final value, counted from the step, and its largest excursion beyond that value in the step's direction, in mV and as a share of the move of OUT. The measurement refuses a run whose pins read another step than the parameters name |
| hold_threshold (benches/hold_threshold.toml) | trip_v, release_v, hysteresis_mv | VDD from the corner's value down to 1.0 V in 1 ms and back in 1 ms after power-up, code 63: VDD where HOLD rises above half of VDD, VDD where it last falls below it, and their difference |
| startup | settle_us, overshoot_pct | last time OUT lies outside 1 % of its final value after a 10 µs ramp (the run length if the final OUT is outside 0.45 to 0.55 V), and the largest excursion of OUT above its final value as a share of it |
| startup (signoff/kaulin_hv_cold.toml) | settle_us | the same figure with steps of at most 20 ns (parameter tmax; the deck's default is 0.2 µs), at tt, ff and fs, 1.98 V, −40 C with high resistors and capacitors |
| function | err_pct, code_err_lsb, vfs_v | codes 63, 32 and 2 in one transient, 200 µs each |
| stab_core | ring_pct | 20 nA steps into VRN and VRP, ringing on VRN, GPN, VRP and GNP, worst of the four |
| startup_core | settle_us | VREF after 10 µs and 1 ms ramps, from the ramp end, the run length if VREF ends outside 0.457 to 0.559 V or the start-up is still on |
| core (signoff/vref_core.toml) | settle_us | the same figure on the extracted core alone |
| model | vfs_sigma_rel and the model's other figures | `model/kaulin_model.py` runs the block decks of `benches/model/` and sums each device's sensitivity times its Pelgrom sigma (`doc/model.md`) |
| logic | failures | `scripts/logic_bench.py` runs the self-checking Icarus bench `rtl/code_decoder_tb.sv` over every code, with the reset test (`doc/decoder.md`) |
| flow | route_violations, setup_slack_ns, hold_slack_ns | `flow/run.sh` runs the stock OpenROAD flow on sky130hd, its KLayout DRC and the timing at the slow and fast corners with a 5 % derate |

Five more configurations hold design decks that run outside CI, each with `signoff sim
CONFIG BENCH`: `benches/ripple.toml` gives the supply rejection of VREF, VTOP, VSEL and OUT
apart, `benches/buf_out.toml` runs buf_out's hold and its ripple path alone,
`benches/core_dip.toml` follows VREF, HOLD and the generator sense through a dip,
`benches/hold_threshold.toml` finds the supply where the hold trips and releases (`make
brownout-map`), and `benches/code_step.toml` steps the code while OUT runs (`make
code-steps`).
`benches/res_noise.toml` checks that the kit's res_high_po model makes thermal noise with no
flicker noise and has no voltage coefficient.

The small-signal benches record the DC working point and refuse it when the PMOS
generator voltage differs by more than 20 mV from its value after a power-up transient, or
when the start-up is still on. The DC solution can land on an unstable operating point of
the PMOS generator that power-up never reaches (see `doc/design_notes.md`).

The phase-margin measurement also refuses a working point that is not the circuit's own.
stab_out records OUT − VSEL and HOLD at its working point, and stab_ref records VTOP − VREF
and HOLD. A buffer more than 1 mV off its input, a HOLD above 0.1 V, a loop gain below 60 dB
at 1 Hz, or a loop gain that rises through 1 again after its first fall fails the run. The
last two are read from the double injection (Middlebrook's combination of the voltage and the
current injection), because above a few tens of MHz the voltage injection alone reads the
feedthrough of the input devices as loop gain. On stab_ref it rises through 1 again at 63 to
84 MHz at every corner, while the double injection peaks at 0.70 to 0.75 near 40 to 56 MHz
(0.10 for stab_out into 10 pF, 0.24 into 5 pF). The margin itself is
still read from the voltage injection, and the double injection reads it 0.5 to 1.5° higher.
On the healthy circuit at the five corners the buffers sit within 0.04 mV of their inputs,
HOLD below 0.4 mV, and the loop gain at 1 Hz is 2.2·10⁵ to 3.7·10⁵ for buf_out and 1106
(60.9 dB, at fs_hv_hot) to 2997 for buf_ref, the same with 5 and 30 pF on OUT (`signoff sim
signoff/kaulin.toml stab_out stab_ref`, and stab_out with `--at cload=5e-12,3e-11`).

stab_core takes no such guard. It is a transient from power-up with current steps at 150
and 300 µs, so its working point is the one that power-up reaches, with no DC solution or
AC linearisation that could stand on a point the circuit never holds. A core that oscillated
there would read a ringing near 100 %.

## Documents

| File | Content |
|---|---|
| `doc/datasheet.md` | the user's datasheet: ports, operating conditions, every figure with its run, the curves |
| `doc/model.md` | the model's equations, parameters, figures and its bias against the long mismatch run |
| `doc/spread_long.md` | the 300-sample spread run, generated by `make spread-long` |
| `doc/spread_corners.md` | the 100-sample spread runs at sf_lv_hot, fs_hv_hot, ss_cold and ff_hot, generated by `make spread-corners` |
| `doc/decoder.md` | the decoder's RTL, bench, flow and transistor netlist |
| `doc/error_budget.md` | core sizing, error gain, mismatch budget, headroom at ss_cold, operating points at ff, 125 C |
| `doc/crossings.md` | the process crossings, generated by `make crossings` |
| `doc/load_range.md` | buf_out's phase margin against load, generated by `make load-range` |
| `doc/code_steps.md` | settling and overshoot of OUT after code steps, generated by `make code-steps` |
| `doc/brownout_map.md`, `doc/brownout_map.png` | peak of OUT against the depth and length of a dip, the depth that trips the hold, its threshold and hysteresis, and the slope of OUT after a release, generated by `make brownout-map`. The full map has not been run on the present circuit yet, so neither file is in the repository |
| `doc/attempts/crossings-1.md` | the re-centring of the core for the crossings |
| `doc/attempts/dip_peak-1.md`, `dip_peak-2.md` | the generator sense and the stopped NMOS kick, for the dip rows |
| `doc/attempts/powerup_peak-1.md`, `powerup_peak-2.md` | the output hold of buf_out and the free HOLD, for the power-up rows |
| `doc/attempts/psrr_worst-1.md`, `psrr_worst-2.md`, `line_step-1.md` | the ripple filters, for the rows of supply rejection |
| `doc/attempts/core_startup-1.md` | the removed VREF clamp, which brought the core's start-up back inside its limit |
| `doc/attempts/powerup_peak-3.md` | the headroom sense, after the long mirror units let OUT overshoot on a slow ramp |
| `doc/attempts/psrr_worst-3.md` | the wider mirror units and M3N, which gave M3N headroom again at ss_cold |
| `doc/attempts/drift-1.md` | the larger C2, which stopped the PMOS loop oscillating at fs, −40 C |
| `doc/attempts/dip_depth_peak-1.md` | the saturation sense, the hysteresis of the hold and the bound of D4N, for the dip-depth and brown-out rows |
| `doc/attempts/code_step_overshoot-1.md` | buf_out's input filter, for the code-step rows |
| `doc/attempts/settle_hv_cold-1.md` | the degenerated PMOS kick, which ended the start-up cycle at 1.98 V, −40 C with high passives |
| `doc/design_review.rst` | faults found in the plan, their fixes and the rows that cover them |
| `doc/design_notes.md` | design failures met on the way, with cause and fix |
