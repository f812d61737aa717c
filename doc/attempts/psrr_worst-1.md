# Worst PSRR, attempt 1

This attempt filters the supply paths of buf_ref and of the tree's gate drive. The row
asks for a PSRR of 30 dB or more from 10 Hz to 10 MHz at code 63. Before it, the worst
was 26.4 dB at tt and 25.5 dB at ff_hot.

## What changed

| Part | Before | Attempt 1 |
|---|---|---|
| buf_ref pair well | VDD | 2 MΩ of res_high_po with six 20/20 gates (about 20 pF) to VSS |
| buf_ref input | VREF | VREF through 0.4 MΩ, with four 20/20 gates to VSS |
| Decoder supply | VDD | VDD through 0.4 MΩ, with four 20/20 gates (12.5 pF) to VSS |

## Run and figure

`signoff sim signoff/kaulin.toml psrr --corner tt,ss_cold,ff_hot,sf_lv_hot,fs_hv_hot
--schematic`: 27.7, 26.2, 28.2, 27.1 and 28.2 dB. The row was missed at every corner.
Split-supply runs of the psrr deck put 83 to 98 % of OUT's ripple at its worst frequency
through buf_out's pair bulk, which attempt 2 filters.
