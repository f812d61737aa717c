# Dip peak, attempt 1

This attempt adds a sense of each threshold generator to the core, so that the start-up
and the hold know when V_Gp is out of range after a supply dip. The row asks that OUT
stays at most 8 mV above its value before a dip of VDD to 1.0 V for 20 µs.

## What changed

| Part | Before | Attempt 1 |
|---|---|---|
| PMOS sense | none | MSP1 6/4 on VRP, a replica of M4P, against MSP2 1/16 on GNP, giving PRDY |
| NMOS sense | none | MSN2 1/20 on VRN against MSN1 1/10 on GPN, with MSN3 1/20 on VRP, giving NRDY |
| Start-up release | MSD1 on VRN, MSD2 on GNP | MSD1 on VRN, MSD2 on PRDY, MSD3 on NRDY |
| HOLD | inverter of SU | high while PRDY or NRDY is low, falling about 30 µs after both are high |

## Run and figure

The dip bench (benches/dip.sp) at tt and code 63, with the core as a schematic and buf_out
still without its hold: OUT rose 23.9 mV above its value
before the dip, against 49 mV before the change. The row was missed.

SU, held high by PRDY, kept the NMOS kick running after V_Gn was back, so V_Gn rose to
1.0 V, and VREF rose while V_Gp was still low. Attempt 2 stops the kick.
