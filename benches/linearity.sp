Kaulin output over codes 2 to 63
.include $ROOT/cells/kaulin.spice

* code slots of 20 us, code 2 until start plus one slot
.param slot=20u start=200u

* supply ramp
VDD vdd 0 PWL(0 0 10u {vdd})

* code pins through 1 kOhm, 1 ns edges, code 2 from power-up, one code up a slot
* Bit k is a square wave of period 2^(k+1) slots. Bit 1 starts high and bit 0 low, so the
* circuit powers up at code 2 and never passes codes 0 and 1.
VB0 drive0 0 PULSE(0 {vdd} {start+slot} 1n 1n {slot-1n} {2*slot})
VB1 drive1 0 PULSE({vdd} 0 {start+2*slot} 1n 1n {2*slot-1n} {4*slot})
VB2 drive2 0 PULSE(0 {vdd} {start+2*slot} 1n 1n {4*slot-1n} {8*slot})
VB3 drive3 0 PULSE(0 {vdd} {start+6*slot} 1n 1n {8*slot-1n} {16*slot})
VB4 drive4 0 PULSE(0 {vdd} {start+14*slot} 1n 1n {16*slot-1n} {32*slot})
VB5 drive5 0 PULSE(0 {vdd} {start+30*slot} 1n 1n {32*slot-1n} {64*slot})
RB0 drive0 code0 1k
RB1 drive1 code1 1k
RB2 drive2 code2 1k
RB3 drive3 code3 1k
RB4 drive4 code4 1k
RB5 drive5 code5 1k

XDUT vdd 0 code0 code1 code2 code3 code4 code5 out kaulin
* regulator input
CLOAD out 0 10p

.control
save v(out)
tran 1u 1.44m

* sample each code at the end of its slot
echo "code vout" > linearity.dat
let code = 2
while code < 64
  let sample_time = 200u + (code - 1) * 20u - 0.1u
  meas tran level find v(out) at=$&sample_time
  echo "$&code $&level" >> linearity.dat
  let code = code + 1
end
.endc
.end
