Kaulin output through a supply dip
.include $ROOT/cells/kaulin.spice

.param code=63 vdip=1.0 tdown=1u tdip=20u tup=10u tstart=300u
.param treturn={tstart+tdown+tdip}
.param tstop={treturn+tup+260u}

* power-up, then a dip to vdip at tstart: down in tdown, tdip low, back in tup
* The slowest power-up leaves OUT within 0.05 mV of its final value 215 us after the start of
* its 10 us ramp, and the measurement refuses a run whose OUT still moves before the dip.
VDD vdd 0 PWL(0 0 10u {vdd} {tstart} {vdd} {tstart+tdown} {vdip} {treturn} {vdip} {treturn+tup} {vdd})

* marker of the three phases of the run: power-up, settled level, dip
VPHASE phase 0 PWL(0 0 {tstart-100u} 0 {tstart-99u} 1 {tstart-2u} 1 {tstart-1u} 2)

* code pins through 1 kOhm, driven from the same supply
EB0 drive0 0 vdd 0 {floor(code/1)-2*floor(code/2)}
EB1 drive1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
EB2 drive2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
EB3 drive3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
EB4 drive4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
EB5 drive5 0 vdd 0 {floor(code/32)-2*floor(code/64)}
RB0 drive0 code0 1k
RB1 drive1 code1 1k
RB2 drive2 code2 1k
RB3 drive3 code3 1k
RB4 drive4 code4 1k
RB5 drive5 code5 1k

XDUT vdd 0 code0 code1 code2 code3 code4 code5 out kaulin
* regulator input
CLOAD out 0 10p

* run 260 us past the dip, at most 5 us a step
* The measure needs 250 us after the end of the return as it finds it in the samples, which
* may lie a step after the nominal end.
* KLU solves this circuit in half the time of the default solver. A 1 us print step sets a
* larger first step, which halves the Newton iterations of the power-up from zero.
.options klu
.tran 1u {tstop} 0 5u

.control
save v(out) v(vdd) v(xdut.xchain.hold) v(phase)

* take the power-up with the default settings
stop when v(phase) > 0.5
run

* let the settled level damp the trapezoidal ringing
* With 5 us steps the trapezoidal rule leaves OUT ringing from step to step by up to 3 mV
* after the power-up, which decays slowly. Gear integration damps it within a few steps.
delete all
option method=gear
stop when v(phase) > 1.5
resume

* take the dip with the trapezoidal rule and a tight truncation tolerance
* With the default tolerance, steps of 2 us put the peak of OUT after a dip up to 5.6 mV above a
* run at 0.25 us steps. With trtol=0.25 it lies within 0.15 mV and 0.32 us of it.
delete all
option method=trap trtol=0.25
resume

* write output, supply and hold
let vout = v(out)
let vsupply = v(vdd)
let hold = v(xdut.xchain.hold)
set wr_singlescale
set wr_vecnames
wrdata dip.dat vout vsupply hold
.endc
.end
