Kaulin core start-up after a supply ramp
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

.tran 0.5u {tramp+300u}

.control
save v(xdut.xchain.vref) v(xdut.xchain.xcore.su) v(xdut.xchain.xcore.vrt)
run

* write reference and start-up drive
* The start-up counts as on while SU lies within 50 mV of the R1 tap VRT (about 0.26 V) or
* above it. Its kick devices MS1, MS2 and MSB need SU well above that level, so the bound flags
* any start-up that has not let go.
let vref = v(xdut.xchain.vref)
let startup_drive = v(xdut.xchain.xcore.su) - v(xdut.xchain.xcore.vrt)
set wr_singlescale
set wr_vecnames
wrdata startup_core.dat vref startup_drive
.endc
.end
