Kaulin output through a code step
.include $ROOT/cells/kaulin.spice

.param step=0 code_before=2 code_after=63 tstep=300u

* codes before and after the step
* A step of 100 A + B runs from code A to code B (263 is 2 to 63), so that one parameter of a
* row names the step. Without it, code_before and code_after name the codes.
.param named_before={code_before}
.param named_after={code_after}
.param before={step > 0 ? floor(step/100) : named_before}
.param after={step > 0 ? step-100*floor(step/100) : named_after}

* supply ramp
VDD vdd 0 PWL(0 0 10u {vdd})

* code pins through 1 kOhm, ramped with the supply, then stepped in 1 ns
VB0 drive0 0 PWL(0 0 10u {vdd*(floor(before/1)-2*floor(before/2))} {tstep} {vdd*(floor(before/1)-2*floor(before/2))} {tstep+1n} {vdd*(floor(after/1)-2*floor(after/2))})
VB1 drive1 0 PWL(0 0 10u {vdd*(floor(before/2)-2*floor(before/4))} {tstep} {vdd*(floor(before/2)-2*floor(before/4))} {tstep+1n} {vdd*(floor(after/2)-2*floor(after/4))})
VB2 drive2 0 PWL(0 0 10u {vdd*(floor(before/4)-2*floor(before/8))} {tstep} {vdd*(floor(before/4)-2*floor(before/8))} {tstep+1n} {vdd*(floor(after/4)-2*floor(after/8))})
VB3 drive3 0 PWL(0 0 10u {vdd*(floor(before/8)-2*floor(before/16))} {tstep} {vdd*(floor(before/8)-2*floor(before/16))} {tstep+1n} {vdd*(floor(after/8)-2*floor(after/16))})
VB4 drive4 0 PWL(0 0 10u {vdd*(floor(before/16)-2*floor(before/32))} {tstep} {vdd*(floor(before/16)-2*floor(before/32))} {tstep+1n} {vdd*(floor(after/16)-2*floor(after/32))})
VB5 drive5 0 PWL(0 0 10u {vdd*(floor(before/32)-2*floor(before/64))} {tstep} {vdd*(floor(before/32)-2*floor(before/64))} {tstep+1n} {vdd*(floor(after/32)-2*floor(after/64))})
RB0 drive0 code0 1k
RB1 drive1 code1 1k
RB2 drive2 code2 1k
RB3 drive3 code3 1k
RB4 drive4 code4 1k
RB5 drive5 code5 1k

XDUT vdd 0 code0 code1 code2 code3 code4 code5 out kaulin
* regulator input
CLOAD out 0 10p

* marker of the three phases of the run: power-up, settled level, step
VPHASE phase 0 PWL(0 0 {tstep-100u} 0 {tstep-99u} 1 {tstep-2u} 1 {tstep-1u} 2)

* run 150 us past the step, at most 5 us a step
* KLU solves this circuit in half the time of the default solver, and a 1 us print step sets a
* larger first step for the power-up from zero.
.options klu
.tran 1u {tstep+150u} 0 5u

.control
save v(out) v(vdd) v(drive0) v(drive1) v(drive2) v(drive3) v(drive4) v(drive5) v(phase)

* take the power-up with the default settings
stop when v(phase) > 0.5
run

* let the settled level damp the trapezoidal ringing
* With 5 us steps the trapezoidal rule leaves OUT ringing from step to step by up to 3 mV
* after the power-up. Gear integration damps it within a few steps.
delete all
option method=gear
stop when v(phase) > 1.5
resume

* take the step with the trapezoidal rule and a tight truncation tolerance
* A tight truncation tolerance shrinks the time step where OUT moves after the code edge. With
* the default, steps of 0.5 us cut 10 mV off the overshoot peak at ff_hot. With trtol=0.25 the
* peak lies within 0.35 mV of a run at 20 ns steps.
delete all
option method=trap trtol=0.25
resume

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
