Kaulin output at power-up with the hold the core is to give
* The powerup bench with buf_out's HOLD from a source: high at CMOS level from VDD = von
* until trel, and after that whenever the core's own HOLD is high. It stands in for the
* core's HOLD until the core drives it so, and writes what the powerup bench writes.
.include $ROOT/cells/kaulin.spice

.param code=63 tramp=10u trel={tramp+30u} von=0.5

.subckt kaulin_held VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 OUT HOLD_CORE HOLD
xcore VDD VSS VREF IBREF IBOUT HOLD_CORE vref_core
xbref VDD VSS VREF VTOP VTOP IBREF buf_ref
xstring VTOP VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 rstring
xtree VSS VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 S0 S1 S2 S3 S4 S5 SN0 SN1 SN2 SN3 SN4 SN5 VSEL tap_tree
xdec VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 S0 S1 S2 S3 S4 S5 SN0 SN1 SN2 SN3 SN4 SN5 code_decoder
xbout VDD VSS VSEL OUT OUT IBOUT HOLD buf_out
cw_vref VREF VSS 20f
cw_vtop VTOP VSS 30f
cw_vsel VSEL VSS 20f
cw_ibref IBREF VSS 20f
cw_ibout IBOUT VSS 20f
cw_s0 S0 VSS 15f
cw_s1 S1 VSS 15f
cw_s2 S2 VSS 15f
cw_s3 S3 VSS 15f
cw_s4 S4 VSS 15f
cw_s5 S5 VSS 15f
cw_sn0 SN0 VSS 15f
cw_sn1 SN1 VSS 15f
cw_sn2 SN2 VSS 15f
cw_sn3 SN3 VSS 15f
cw_sn4 SN4 VSS 15f
cw_sn5 SN5 VSS 15f
.ends kaulin_held

* supply ramp
VDD vdd 0 PWL(0 0 {tramp} {vdd})

* hold, high from VDD = von to trel, or while the core holds
BHOLD hold 0 V = v(vdd) * (v(vdd) > {von} ? 1 : 0) * (time < {trel} ? 1 : (v(hold_core) > 0.5 * v(vdd) ? 1 : 0))
* code pins through 1 kOhm, ramped with the supply
VB0 drive0 0 PWL(0 0 {tramp} {vdd*(floor(code/1)-2*floor(code/2))})
VB1 drive1 0 PWL(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
VB2 drive2 0 PWL(0 0 {tramp} {vdd*(floor(code/4)-2*floor(code/8))})
VB3 drive3 0 PWL(0 0 {tramp} {vdd*(floor(code/8)-2*floor(code/16))})
VB4 drive4 0 PWL(0 0 {tramp} {vdd*(floor(code/16)-2*floor(code/32))})
VB5 drive5 0 PWL(0 0 {tramp} {vdd*(floor(code/32)-2*floor(code/64))})
RB0 drive0 code0 1k
RB1 drive1 code1 1k
RB2 drive2 code2 1k
RB3 drive3 code3 1k
RB4 drive4 code4 1k
RB5 drive5 code5 1k

XDUT vdd 0 code0 code1 code2 code3 code4 code5 out hold_core hold kaulin_held
* regulator input
CLOAD out 0 10p

* run 500 us past the ramp, at most 1 us a step
.tran 0.2u {tramp+500u} 0 1u

.control
save v(out) v(vdd) v(hold)
run

* write output and supply
let vout = v(out)
let vsupply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat vout vsupply
.endc
.end
