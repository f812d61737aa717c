Kaulin output through a supply dip
.include $ROOT/cells/kaulin.spice

.param code=63 vdip=1.0 tdown=1u tdip=20u tup=10u tstart=400u
.param tstop={tstart+tdown+tdip+tup+300u}

* power-up, then a dip to vdip at tstart: down in tdown, tdip low, back in tup
VDD vdd 0 PWL(0 0 10u {vdd} {tstart} {vdd} {tstart+tdown} {vdip} {tstart+tdown+tdip} {vdip} {tstart+tdown+tdip+tup} {vdd})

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

* run 300 us past the dip, at most 0.5 us a step
.tran 0.1u {tstop} 0 0.5u

.control
save v(out) v(vdd)
run

* write output and supply
let vout = v(out)
let vsupply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata dip.dat vout vsupply
.endc
.end
