Kaulin output levels at codes 63, 32 and 2
.include $ROOT/cells/kaulin.spice

* supply ramp
VDD vdd 0 PWL(0 0 10u {vdd})

* code pins through 1 kOhm, 1 ns edges: 63, then 32 at 400 us, then 2 at 600 us
VB0 drive0 0 PWL(0 0 10u {vdd*1} 400u {vdd*1} 400.001u {vdd*0} 600u {vdd*0} 600.001u {vdd*0})
VB1 drive1 0 PWL(0 0 10u {vdd*1} 400u {vdd*1} 400.001u {vdd*0} 600u {vdd*0} 600.001u {vdd*1})
VB2 drive2 0 PWL(0 0 10u {vdd*1} 400u {vdd*1} 400.001u {vdd*0} 600u {vdd*0} 600.001u {vdd*0})
VB3 drive3 0 PWL(0 0 10u {vdd*1} 400u {vdd*1} 400.001u {vdd*0} 600u {vdd*0} 600.001u {vdd*0})
VB4 drive4 0 PWL(0 0 10u {vdd*1} 400u {vdd*1} 400.001u {vdd*0} 600u {vdd*0} 600.001u {vdd*0})
VB5 drive5 0 PWL(0 0 10u {vdd*1} 400u {vdd*1} 400.001u {vdd*1} 600u {vdd*1} 600.001u {vdd*0})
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
tran 0.2u 800u

* sample each code at the end of its slot
meas tran level63 find v(out) at=399.9u
meas tran level32 find v(out) at=599.9u
meas tran level2 find v(out) at=800u
echo "code vout" > function.dat
echo "63 $&level63" >> function.dat
echo "32 $&level32" >> function.dat
echo "2 $&level2" >> function.dat
.endc
.end
