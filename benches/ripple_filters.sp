Kaulin input filters of both buffers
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

XDUT vdd 0 code0 code1 code2 code3 code4 code5 out kaulin
* regulator input
CLOAD out 0 10p

* small-signal currents into VREF and VSEL
* A node of the flattened netlist takes its hierarchical name, so these sources reach the
* filter inputs without a change to the cells. Each filter is read as the ratio of its output
* to its input, which leaves out the source resistance of the node that drives it.
IREF 0 xdut.xchain.vref dc 0 ac 0
ISEL 0 xdut.xchain.vsel dc 0 ac 0

.control
save v(vdd) v(xdut.xchain.vref) v(xdut.xchain.xbref.inp_filtered) v(xdut.xchain.vsel) v(xdut.xchain.xbout.inp_filtered) v(xdut.xchain.xcore.vrp)

* solve the working point
* As in psrr.sp, the fallback transient runs for 300 us so that the core settles at the
* cold skewed corners.
optran 1 1 1 100n 300u 0
op
let vref_v = v(xdut.xchain.vref)
let vgp_v = v(vdd) - v(xdut.xchain.xcore.vrp)
print vref_v vgp_v
destroy

* buf_ref's filter, VREF to INP_FILTERED
alter @iref[acmag] = 1n
ac dec 40 100 100meg
let bref_db = vdb(xdut.xchain.xbref.inp_filtered) - vdb(xdut.xchain.vref)
meas ac bref_corner_hz when bref_db=-3 fall=1
meas ac bref_1mhz_db find bref_db at=1meg
set wr_singlescale
set wr_vecnames
wrdata ripple_filter_bref.dat bref_db
let bref_corner_khz = bref_corner_hz / 1000
print bref_corner_khz bref_1mhz_db

* buf_out's filter, VSEL to INP_FILTERED
alter @iref[acmag] = 0
alter @isel[acmag] = 1n
ac dec 40 100 100meg
let bout_db = vdb(xdut.xchain.xbout.inp_filtered) - vdb(xdut.xchain.vsel)
meas ac bout_corner_hz when bout_db=-3 fall=1
meas ac bout_1mhz_db find bout_db at=1meg
wrdata ripple_filter_bout.dat bout_db
let bout_corner_khz = bout_corner_hz / 1000
print bout_corner_khz bout_1mhz_db
.endc
.end
