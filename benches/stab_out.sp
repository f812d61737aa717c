Kaulin output buffer loop gain
.include $ROOT/cells/kaulin.spice

.param code=63 cload=10p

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
CLOAD out 0 {cload}

.control
save v(out) v(sense) v(xdut.vref) v(xdut.xcore.vrp) v(vdd) v(xdut.xcore.su) v(xdut.xcore.vrt)

* record the working point that the small-signal run linearises
* A DC solution can sit on an unstable point of the PMOS generator that the
* circuit never reaches from power-up, so the measurement refuses a working
* point whose generator voltage differs from the powered-up one below.
* Where the DC iterations fail, ngspice falls back to a transient of 10 us,
* which stops before the core settles at the cold skewed corners, so the
* fallback runs for 300 us here.
optran 1 1 1 100n 300u 0
op
let vref = v(xdut.vref)
let vgp = v(vdd) - v(xdut.xcore.vrp)
let startup_drive = v(xdut.xcore.su) - v(xdut.xcore.vrt)
set vref_op = "$&vref"
set vgp_op = "$&vgp"
set startup_drive_op = "$&startup_drive"
destroy

ac dec 40 1 1g

* write both sides of the break
let drive = v(out)
let sense = v(sense)
set wr_singlescale
set wr_vecnames
wrdata loop.dat drive sense
destroy

* record the generator state after power-up
* The supply and the code pins ramp from zero in this transient only. With the
* ramps in the netlist, the failed DC solution at sf, -40 C fell back to the
* transient operating point of ngspice and landed on the all-off core.
let level = @vdd[dc]
alter @vdd[pwl] = [ 0 0 10u $&level ]
let level = @vb0[dc]
alter @vb0[pwl] = [ 0 0 10u $&level ]
let level = @vb1[dc]
alter @vb1[pwl] = [ 0 0 10u $&level ]
let level = @vb2[dc]
alter @vb2[pwl] = [ 0 0 10u $&level ]
let level = @vb3[dc]
alter @vb3[pwl] = [ 0 0 10u $&level ]
let level = @vb4[dc]
alter @vb4[pwl] = [ 0 0 10u $&level ]
let level = @vb5[dc]
alter @vb5[pwl] = [ 0 0 10u $&level ]

* start every node at zero
tran 0.5u 200u uic
let vgp = v(vdd) - v(xdut.xcore.vrp)
let vgp_end = vgp[length(vgp) - 1]
echo "vref vgp vgp_powerup startup_drive" > op.dat
echo "$vref_op $vgp_op $&vgp_end $startup_drive_op" >> op.dat
.endc
.end
