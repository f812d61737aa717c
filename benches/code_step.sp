Kaulin output through a code step
.include $ROOT/cells/kaulin.spice

.param code_before=2 code_after=63 tstep=300u

* supply ramp
VDD vdd 0 PWL(0 0 10u {vdd})

* code pins through 1 kOhm, ramped with the supply, then stepped in 1 ns
VB0 drive0 0 PWL(0 0 10u {vdd*(floor(code_before/1)-2*floor(code_before/2))} {tstep} {vdd*(floor(code_before/1)-2*floor(code_before/2))} {tstep+1n} {vdd*(floor(code_after/1)-2*floor(code_after/2))})
VB1 drive1 0 PWL(0 0 10u {vdd*(floor(code_before/2)-2*floor(code_before/4))} {tstep} {vdd*(floor(code_before/2)-2*floor(code_before/4))} {tstep+1n} {vdd*(floor(code_after/2)-2*floor(code_after/4))})
VB2 drive2 0 PWL(0 0 10u {vdd*(floor(code_before/4)-2*floor(code_before/8))} {tstep} {vdd*(floor(code_before/4)-2*floor(code_before/8))} {tstep+1n} {vdd*(floor(code_after/4)-2*floor(code_after/8))})
VB3 drive3 0 PWL(0 0 10u {vdd*(floor(code_before/8)-2*floor(code_before/16))} {tstep} {vdd*(floor(code_before/8)-2*floor(code_before/16))} {tstep+1n} {vdd*(floor(code_after/8)-2*floor(code_after/16))})
VB4 drive4 0 PWL(0 0 10u {vdd*(floor(code_before/16)-2*floor(code_before/32))} {tstep} {vdd*(floor(code_before/16)-2*floor(code_before/32))} {tstep+1n} {vdd*(floor(code_after/16)-2*floor(code_after/32))})
VB5 drive5 0 PWL(0 0 10u {vdd*(floor(code_before/32)-2*floor(code_before/64))} {tstep} {vdd*(floor(code_before/32)-2*floor(code_before/64))} {tstep+1n} {vdd*(floor(code_after/32)-2*floor(code_after/64))})
RB0 drive0 code0 1k
RB1 drive1 code1 1k
RB2 drive2 code2 1k
RB3 drive3 code3 1k
RB4 drive4 code4 1k
RB5 drive5 code5 1k

XDUT vdd 0 code0 code1 code2 code3 code4 code5 out kaulin
* regulator input
CLOAD out 0 10p

* run 150 us past the step, at most 1 us a step
* A tight truncation tolerance shrinks the time step where OUT moves after the code edge. With
* the default, steps of 0.5 us cut 10 mV off the overshoot peak at ff_hot. With 0.25 the peak
* lies within 0.2 mV of a run at 20 ns steps, in a seventh of its time.
.options trtol=0.25
.tran 0.1u {tstep+150u} 0 1u

.control
save v(out) v(vdd) v(drive0) v(drive1) v(drive2) v(drive3) v(drive4) v(drive5)
run

* read the code from the pin drives
let half = v(vdd) / 2
let code = (v(drive0) gt half) + 2 * (v(drive1) gt half) + 4 * (v(drive2) gt half) + 8 * (v(drive3) gt half) + 16 * (v(drive4) gt half) + 32 * (v(drive5) gt half)

* write output and code
let vout = v(out)
set wr_singlescale
set wr_vecnames
wrdata code_step.dat vout code
.endc
.end
