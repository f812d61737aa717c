# Settling at 1.98 V, −40 C with high passives, attempt 1

settle_hv_cold is the project's row in `signoff/kaulin_hv_cold.toml`: OUT within 1 % of its
final value 200 µs after the start of a 10 µs supply ramp, on the startup deck with 20 ns
steps, at tt, ff and fs, 1.98 V, −40 C, high resistors and capacitors.

## The miss

The startup bench (benches/startup.sp) at the tt and ff corners of this row, with 20 and
50 ns steps (`signoff sim` with `--at tmax=2e-8,5e-8`), read settle_us = 600 µs, the whole
run, at both corners and both steps, on the extracted core of commit de1c33d. OUT stayed at 0.2 mV. The fs corner was not run on
that circuit.

In a run of the same deck that saved the core's nodes (tt, 20 ns, 200 µs), the PMOS loop
rang with a growing swing from 18 to 42 µs while the kick MS2 held D4P. When SU fell, D4P
jumped to 1.37 V and the loop settled into a slow state with VRP near 1.1 V, 0.25 V above
its working value, while MN2 slewed C2 down at about 10 mV/µs. PRDY fell before the loop
came back, SU rose again and the kick repeated, 27 times in 200 µs.

## What changed

| Part | Before | Attempt 1 |
|---|---|---|
| MS2 | one 8/4, source at VSS | four 8/2 units, sources on KS |
| RS2 | none | one 100 µm res_high_po segment from KS to VSS, in the resistor array |

MS2 mirrors the clamp current of SU, which grows three-fold from 1.62 to 1.98 V. In a DC
run of the start-up branch at ss, −40 C with high resistors the old kick read 1.06, 2.05
and 3.32 µA at 1.62, 1.8 and 1.98 V. The degenerated mirror reads 1.02, 1.33 and 1.62 µA,
so the start at ss_cold keeps its kick and the loop at 1.98 V is driven half as hard.

## Runs that led to it

These ran on the extracted netlist with the change typed in, in a copy of the startup deck
that saved the core's nodes, with 20 ns steps. None is a committed bench.

| Change | tt and ff, 1.98 V, −40 C | ss, 1.62 V, −40 C, SU release |
|---|---|---|
| none | cycles | 79.6 µs |
| MS2 mirrors a diode fed from SU less a GNP copy | no cycle | 108 to 147 µs |
| original MS2 behind a switch that a GNP copy opens | no cycle at tt, cycles at ff for two of three sizes | 80 to 131 µs |
| MS2 4/4 or 2/4 | no cycle | 114 and 195 µs |
| MS2 as 4, 6 or 8 units of 8/4 over 17 to 100 µm | no cycle, 6 and 8 units leave VREF 0.3 to 0.8 mV low at 200 µs | 78 to 81 µs |
| MS2 as 4 units of 8/2 over 100 µm | no cycle at tt, ff and fs, 1.98 V, −40 C | 80.3 µs |

## Run and figure

`signoff sim signoff/kaulin_hv_cold.toml startup --at tmax=2e-8` on the redrawn core:
settle_us = 113.9 µs at tt, 116.3 µs at ff and 109.7 µs at fs. The row is met.
