Kaulin output at power-up
.include $ROOT/cells/kaulin.spice

.param code=63 tramp=10u

* supply ramp
VDD vdd 0 PWL(0 0 {tramp} {vdd})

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

* run 500 us past the ramp, at most 1 us a step
.tran 0.2u {tramp+500u} 0 1u

.control
save v(out) v(vdd) v(xdut.xchain.hold)
run

* write output, supply and hold
let vout = v(out)
let vsupply = v(vdd)
let hold = v(xdut.xchain.hold)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat vout vsupply hold
.endc
.end
