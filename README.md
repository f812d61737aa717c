# Kaulin

Kaulin is a 6-bit programmable set-point reference for PMIC regulators on SKY130. It
drives OUT = code × 8 mV (504 mV at code 63) into a 10 pF regulator input, from a
1.62 to 1.98 V supply over −40 to 125 C, with MOS devices and poly resistors only.

A CTAT-CTAT core makes VREF = 0.512 V from an nfet_01v8 and a pfet_01v8_lvt threshold
generator whose temperature slopes cancel. A unity-gain PMOS-input Miller amplifier
copies VREF onto the top of a 64-segment res_high_po string, an NMOS pass-transistor
tree picks tap k, and a second Miller amplifier, compensated for 10 pF, drives OUT.

```
        +-----------+ VREF +---------+ VTOP +---------+ T0..T63 +----------+ VSEL +---------+
 VDD -->| vref_core |----->| buf_ref |----->| rstring |-------->| tap_tree |----->| buf_out |--> OUT
        +-----------+      +---------+      +---------+         +----------+      +---------+   10 pF
          IBREF, IBOUT (1 uA bias sinks)                             ^ S[5:0] SN[5:0]
                                            CODE[5:0] --> code_decoder
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| CODE0 .. CODE5 | input | static set-point code, CODE0 is the LSB, CMOS levels |
| OUT | output | code × 8 mV, for a capacitive load of 10 pF |

## Results

All figures come from the schematic netlists in ngspice with the kit models, from the run
`signoff run signoff/kaulin.toml` (kind models, mismatch with fixed seeds at tt). The
worst corner is given where the row holds at every corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Supply current (µA) | ≤ 40 | 24.8 | | |
| Full-scale drift, box (ppm/C) | ≤ 200 (stretch 100) | 10.8 | 19.3 | 37.3 |
| DNL, 20 mismatch samples (LSB) | ≤ 0.5 | 0.032 worst | | |
| INL, 20 mismatch samples (LSB) | ≤ 1 | 0.076 worst | | |
| Full-scale sigma/mean, 40 samples | ≤ 1.333 % | 0.83 % | | |
| PSRR at 1 kHz (dB) | ≥ 26 | 48.2 | 44.9 | 53.8 |
| Output buffer phase margin (deg) | ≥ 55 | 75.3 | 80.5 | 68.3 |
| Settling after a 10 µs ramp (µs) | ≤ 200 | 21.1 | 25.0 | 17.5 |
| Worst error at codes 2, 32, 63 (% of 504 mV) | ≤ 2 | 0.021 | | |
| Codes 2 and 32 against the full-scale line (LSB) | ≤ 1 | 0.0011 | 0.0009 | 0.0083 |
| Full-scale output (V) | 0.45 to 0.55 | 0.5039 | 0.5063 | 0.5088 |
| Reference buffer phase margin (deg) | ≥ 45 | 63.8 | 69.6 | 56.8 |
| Core loop ringing (%) | ≤ 23 | 3.8 | 5.3 | 2.1 |
| Core settling after 10 µs / 1 ms ramps (µs) | ≤ 100 | 10.8 / 0 | 13.8 / 0 | 6.9 / 0 |

The drift limit applies to the extracted core, and the core layout is not built yet, so
the drift figures above are schematic figures only. Rows and parts that are not met or
not built yet are listed in `signoff/pending`, which CI prints. The model rows, the
decoder logic rows and the planted faults are among them.

![OUT against code at tt](doc/transfer_tt.png)

The plot comes from `make sim` (linearity bench at tt, schematic, no mismatch).

## Using the repository

You need ngspice, xschem, Python 3 and the SKY130 PDK under `$PDK_ROOT`, and the
project's sign-off tool `signoff`, which runs the benches at every corner and judges
each figure against the locked limits. Only a run whose last line reads `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit at typical and plots OUT against code to `doc/transfer_tt.png` |
| `make test` | builds every netlist from source and runs the measurement tests |
| `make check` | runs what CI runs (`.ci/run`): installs missing tools, `make test`, `signoff run` on every configuration, and prints `signoff/pending` |

A whole `signoff run` takes a few minutes on 8 cores.

## Benches

Every bench drives the code pins through 1 kΩ with 1 ns edges and loads OUT with 10 pF.
Figures that need more than a node value are computed by `scripts/measure.py` from the
data that the deck writes, and `tests/test_measure.py` checks those measurements on
known signals.

| Bench | Figure | How it is taken |
|---|---|---|
| supply | idd_ua | average supply current over the last 10 µs of a 300 µs power-up |
| drift | drift_ppm | full scale after a power-up at every 5 C from −40 to 125 C, (max − min)/(V at 27 C × 165 C). It must use the extracted core once the core layout exists |
| linearity | dnl_lsb, inl_lsb | codes 2 to 63 stepped every 20 µs after power-up, end-point LSB |
| spread | vfs_v | full scale after power-up, one value a mismatch sample |
| psrr | psrr_db | −20·log10 of OUT over VDD ripple at 1 kHz |
| stab_out, stab_ref | pm_deg | loop broken at the amplifier output by a series source, 180° plus the unwrapped loop phase at unity gain, 0 outside 0 to 180° |
| startup | settle_us | last time OUT lies outside 1 % of its final value after a 10 µs ramp, the run length if the final OUT is outside 0.45 to 0.55 V |
| function | err_pct, code_err_lsb, vfs_v | codes 63, 32 and 2 in one transient, 200 µs each |
| stab_core | ring_pct | 20 nA steps into VRN and VRP, ringing on VRN, GPN, VRP and GNP, worst of the four |
| startup_core | settle_us | VREF after 10 µs and 1 ms ramps, from the ramp end, the run length if VREF ends outside 0.457 to 0.559 V or the start-up is still on |

The small-signal benches record the DC working point and refuse a run whose VREF or PMOS
generator voltage is off its working state, because the DC solution can land on an
unstable operating point of the PMOS generator (see `doc/design_notes.md`).

## Documents

| File | Content |
|---|---|
| `doc/error_budget.md` | core sizing, error gain, mismatch budget, headroom at ss_cold, operating points at ff, 125 C |
| `doc/design_review.rst` | faults found in the plan, their fixes and the rows that cover them |
| `doc/design_notes.md` | design failures met on the way, with cause and fix |
