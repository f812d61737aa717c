Kaulin output settling after a supply ramp
.include $ROOT/cells/kaulin.spice

.param code=63 tramp=10u tmax=0.2u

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

* largest time step
* The default of 0.2 us can step over a start-up cycle of the core: take 20 ns to see it.
.tran 0.2u 600u 0 {tmax}

.control
save v(out)
run

* write output
let vout = v(out)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vout
.endc
.end
