# Power-up peak, attempt 3

The core's mirror units were made long to cut their mismatch (commit 3de11b6), and the
power-up peak on the 1 ms ramp then missed its 8 mV limit. This attempt keeps the hold on
while the NMOS generator lacks headroom.

## The miss

`signoff sim signoff/kaulin.toml dip powerup --schematic --corner ss_cold,fs_hv_hot
--samples 0` on the schematic of commit 3de11b6 gave 41.4 mV at fs_hv_hot and 13.4 mV at
ss_cold, both at code 63 on the 1 ms ramp. The 10 µs ramps stayed below 0.5 mV.

On the slow ramp the NMOS generator starts while GPN still sits on its floor, since the
long units need about 0.15 V more V_SG. M3N leaves saturation, D4N winds up on C1, and VRN
overshoots once the rising supply lifts the floor. HOLD fell about 20 µs after NRDY, while
VRN was still above its working point.

## What changed

| Part | Before | Attempt 3 |
|---|---|---|
| RD | none | MRN 0.5/8 on D4N over S3N against MRP 1/20 on GPN, a replica of M3N against a copy of the MP3 diodes at twice its share |
| CLAMP pull-up | MHA (PRDY), MHB (NRDY) | MHC (RD) beside them |
| CLAMP discharge | MHD1 to MHD4 | MHD5 (RD) in series |

## Run and figure

`signoff sim signoff/kaulin.toml supply drift psrr stab_out stab_ref startup powerup dip
line_step function stab_core startup_core --schematic --corner
tt,ss_cold,ff_hot,sf_lv_hot,fs_hv_hot --samples 0` on the schematic of commit ca351d1 met
the row at 6.06 mV (ss_cold, code 2, 1 ms ramp), close to the 6.35 mV of the earlier
circuit, and every code-63 case on the 1 ms ramp stayed below 3.5 mV. The worst PSRR then missed at ss_cold (doc/attempts/psrr_worst-3.md).
