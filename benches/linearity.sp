Kaulin output over codes 2 to 63
.include $ROOT/cells/kaulin.spice

VDD vdd 0 {vdd}

* code pins through 1 kOhm
VB0 drive0 0 0
VB1 drive1 0 0
VB2 drive2 0 0
VB3 drive3 0 0
VB4 drive4 0 0
VB5 drive5 0 0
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
let supply = @vdd[dc]
echo "code vout" > linearity.dat

* step through the codes
let code = 2
while code < 64
  let bit0 = floor(code/1) - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32) - 2*floor(code/64)
  let level0 = bit0*supply
  let level1 = bit1*supply
  let level2 = bit2*supply
  let level3 = bit3*supply
  let level4 = bit4*supply
  let level5 = bit5*supply
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  alter vb4 dc = $&level4
  alter vb5 dc = $&level5
  op
  echo "$&code $&v(out)" >> linearity.dat
  destroy
  let code = code + 1
end
.endc
.end
