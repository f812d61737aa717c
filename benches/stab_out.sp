Kaulin output buffer loop gain into 10 pF
.include $ROOT/cells/kaulin.spice

.param code=63

VDD vdd 0 {vdd}

* code pins through 1 kOhm
VB0 drive0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VB1 drive1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VB2 drive2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VB3 drive3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VB4 drive4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VB5 drive5 0 {vdd*(floor(code/32)-2*floor(code/64))}
RB0 drive0 code0 1k
RB1 drive1 code1 1k
RB2 drive2 code2 1k
RB3 drive3 code3 1k
RB4 drive4 code4 1k
RB5 drive5 code5 1k

* loop broken at OUT, sensed at the inverting input
XDUT vdd 0 code0 code1 code2 code3 code4 code5 out sense vtop vtop kaulin_chain
VINJ sense out dc 0 ac 1
* regulator input
CLOAD out 0 10p

.control
save v(out) v(sense) v(xdut.vref) v(xdut.xcore.vrp) v(vdd)
* record the working point that the small-signal run linearises
* A DC solution can sit on an unstable point of the PMOS generator, so the
* measurement refuses a run whose reference or generator voltage is off.
op
let vref = v(xdut.vref)
let vgp = v(vdd) - v(xdut.xcore.vrp)
echo "vref vgp" > op.dat
echo "$&vref $&vgp" >> op.dat
destroy

ac dec 40 1 1g

* write both sides of the break
let drive = v(out)
let sense = v(sense)
set wr_singlescale
set wr_vecnames
wrdata loop.dat drive sense
.endc
.end
