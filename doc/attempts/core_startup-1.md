# Core start-up, attempt 1

core_startup is the specification's row: VREF within 1 % of its final value 100 µs after a
10 µs supply ramp. With buf_out's hold and buf_ref's input filter in place it read
109.8 µs at ss_cold in `signoff run signoff/kaulin.toml`.

## What changed

| Part | Before | Attempt 1 |
|---|---|---|
| MVC | 1/8, held VREF at VSS while CLAMP was high | removed, since HOLD keeps OUT at VSS until VREF has settled |
| buf_ref input filter | four 20/20 gates, 8 to 10 pF | two 20/20 gates, 4 to 5 pF |
| CH | 30 × 30 µm, HOLDP about 40 µs after CLAMP | 20 × 20 µm, about 18 µs |

## Run and figure

On the schematic, `signoff sim signoff/kaulin.toml startup_core line_step psrr --corner
ss_cold --schematic` gave 87.9 µs, a line step of 4.5 mV and a worst PSRR of 37.3 dB.
The sign-off run on the extracted core reads 91.7 µs at ss_cold, and
`signoff run signoff/vref_core.toml` 85.4 µs for the core alone. The row is met.
