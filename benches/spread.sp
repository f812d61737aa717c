Kaulin full-scale spread
.include $ROOT/cells/kaulin.spice

.param code=63 tramp=10u

* supply ramp
VDD vdd 0 PWL(0 0 {tramp} {vdd})

* code pins through 1 kOhm, ramped with the supply
VB0 drive0 0 PWL(0 0 {tramp} {vdd*(floor(code/1)-2*floor(code/2))})
VB1 drive1 0 PWL(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
VB2 drive2 0 PWL(0 0 {tramp} {vdd*(floor(code/4)-2*floor(code/8))})
VB3 drive3 0 PWL(0 0 {tramp} {vdd*(floor(code/8)-2*floor(code/16))})
VB4 drive4 0 PWL(0 0 {tramp} {vdd*(floor(code/16)-2*floor(code/32))})
VB5 drive5 0 PWL(0 0 {tramp} {vdd*(floor(code/32)-2*floor(code/64))})
RB0 drive0 code0 1k
RB1 drive1 code1 1k
RB2 drive2 code2 1k
RB3 drive3 code3 1k
RB4 drive4 code4 1k
RB5 drive5 code5 1k

XDUT vdd 0 code0 code1 code2 code3 code4 code5 out kaulin
* regulator input
CLOAD out 0 10p

* Full scale is taken after a power-up transient rather than from .op, because the DC
* solution can land on an unstable operating point of the PMOS generator. A 2 us largest step
* moves the level by about 10 uV, far below the spread, and halves the run.
.control
save v(out)
tran 2u 300u
let vfs_v = v(out)[length(v(out)) - 1]
print vfs_v
.endc
.end
