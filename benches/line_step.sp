Kaulin output through supply steps
.include $ROOT/cells/kaulin.spice

.param code=63 vlow=1.62 vhigh=1.98

* power-up to vlow, up to vhigh at 400 us and back at 600 us, 1 us each way
* The steps span the whole supply range at every corner, so the corner's own
* supply is not used here.
VDD vdd 0 PWL(0 0 10u {vlow} 400u {vlow} 401u {vhigh} 600u {vhigh} 601u {vlow})

* code pins through 1 kOhm, driven from the same supply
VB0 drive0 0 PWL(0 0 10u {vlow*(floor(code/1)-2*floor(code/2))} 400u {vlow*(floor(code/1)-2*floor(code/2))} 401u {vhigh*(floor(code/1)-2*floor(code/2))} 600u {vhigh*(floor(code/1)-2*floor(code/2))} 601u {vlow*(floor(code/1)-2*floor(code/2))})
VB1 drive1 0 PWL(0 0 10u {vlow*(floor(code/2)-2*floor(code/4))} 400u {vlow*(floor(code/2)-2*floor(code/4))} 401u {vhigh*(floor(code/2)-2*floor(code/4))} 600u {vhigh*(floor(code/2)-2*floor(code/4))} 601u {vlow*(floor(code/2)-2*floor(code/4))})
VB2 drive2 0 PWL(0 0 10u {vlow*(floor(code/4)-2*floor(code/8))} 400u {vlow*(floor(code/4)-2*floor(code/8))} 401u {vhigh*(floor(code/4)-2*floor(code/8))} 600u {vhigh*(floor(code/4)-2*floor(code/8))} 601u {vlow*(floor(code/4)-2*floor(code/8))})
VB3 drive3 0 PWL(0 0 10u {vlow*(floor(code/8)-2*floor(code/16))} 400u {vlow*(floor(code/8)-2*floor(code/16))} 401u {vhigh*(floor(code/8)-2*floor(code/16))} 600u {vhigh*(floor(code/8)-2*floor(code/16))} 601u {vlow*(floor(code/8)-2*floor(code/16))})
VB4 drive4 0 PWL(0 0 10u {vlow*(floor(code/16)-2*floor(code/32))} 400u {vlow*(floor(code/16)-2*floor(code/32))} 401u {vhigh*(floor(code/16)-2*floor(code/32))} 600u {vhigh*(floor(code/16)-2*floor(code/32))} 601u {vlow*(floor(code/16)-2*floor(code/32))})
VB5 drive5 0 PWL(0 0 10u {vlow*(floor(code/32)-2*floor(code/64))} 400u {vlow*(floor(code/32)-2*floor(code/64))} 401u {vhigh*(floor(code/32)-2*floor(code/64))} 600u {vhigh*(floor(code/32)-2*floor(code/64))} 601u {vlow*(floor(code/32)-2*floor(code/64))})
RB0 drive0 code0 1k
RB1 drive1 code1 1k
RB2 drive2 code2 1k
RB3 drive3 code3 1k
RB4 drive4 code4 1k
RB5 drive5 code5 1k

XDUT vdd 0 code0 code1 code2 code3 code4 code5 out kaulin
* regulator input
CLOAD out 0 10p

* run 200 us past each step, at most 0.5 us a step
.tran 0.1u 800u 0 0.5u

.control
save v(out) v(vdd)
run

* write output and supply
let vout = v(out)
let vsupply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata line_step.dat vout vsupply
.endc
.end
