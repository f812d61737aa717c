# Line step, attempt 1

The row asks that a step of VDD between 1.62 and 1.98 V in 1 µs moves OUT by at most
8 mV at code 63. Before this attempt, OUT moved by 13.9 mV at tt. The attempt is the
change of doc/attempts/psrr_worst-1.md, the filters of buf_ref's pair well, buf_ref's
input and the decoder's supply.

## Run and figure

ngspice runs of the line_step deck of that time (benches/line_step.sp, which `signoff sim`
refused then because it never used {vdd}) with the header and cells of a psrr run of
`signoff sim signoff/kaulin.toml psrr --schematic`, at the five corners: 2.7 to 4.1 mV. The row is met. The sign-off run with every later change reads 3.4 to
7.0 mV (7.0 at ss_cold).
