Kaulin reference buffer loop gain into the string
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

* loop broken at VTOP, sensed at the inverting input
XDUT vdd 0 code0 code1 code2 code3 code4 code5 out out vtop sense kaulin_chain
VINJ sense vtop dc 0 ac 1
* current injection at the break, for the second run of the double injection
IINJ 0 sense dc 0 ac 0
* regulator input
CLOAD out 0 10p

.control
save vinj#branch v(vtop) v(sense) v(xdut.vref) v(xdut.xcore.vrp) v(vdd) v(xdut.xcore.su) v(xdut.xcore.vrt) v(xdut.hold)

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

* record the buffer's offset and the hold at the working point
* A working point off the circuit's own, such as a transient fallback that ends on an
* oscillating buffer, leaves the buffer away from its input or the hold high.
let vtop_minus_vref = v(vtop) - v(xdut.vref)
let hold = v(xdut.hold)
set vtop_minus_vref_op = "$&vtop_minus_vref"
set hold_op = "$&hold"
destroy

ac dec 40 1 1g
let drive = v(vtop)
let sense = v(sense)

* inject a current at the break instead
* Above a few tens of MHz the voltage injection alone reads the feedthrough of the input
* devices as loop gain, which rises through 1 again. The current run completes a double
* injection, which gives the loop gain at every frequency.
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1g

* write both sides of the break, and the current into the output side
let drive = ac1.drive
let sense = ac1.sense
let returned = i(vinj)
set wr_singlescale
set wr_vecnames
wrdata loop.dat drive sense returned
destroy ac1 ac2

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
echo "vref vgp vgp_powerup startup_drive vtop_minus_vref hold" > op.dat
echo "$vref_op $vgp_op $&vgp_end $startup_drive_op $vtop_minus_vref_op $hold_op" >> op.dat
.endc
.end
