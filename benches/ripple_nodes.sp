Kaulin supply rejection along the chain at full scale
.include $ROOT/cells/kaulin.spice

.param code=63

VDD vdd 0 dc {vdd} ac 1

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

.control
save v(out) v(vdd) v(xdut.xchain.vref) v(xdut.xchain.xbref.inp_filtered) v(xdut.vtop) v(xdut.xchain.vsel) v(xdut.xchain.decoder_supply) v(xdut.xchain.xcore.vrp)

* solve the working point
* As in psrr.sp, the fallback transient runs for 300 us so that the core settles at the
* cold skewed corners. Compare vgp_v with the power-up figure that psrr.sp checks.
optran 1 1 1 100n 300u 0
op
let vgp_v = v(vdd) - v(xdut.xchain.xcore.vrp)
print vgp_v
destroy

* worst rejection of each node from 10 Hz to 10 MHz
* The decoder's supply follows VDD below its filter's corner, so it is taken at 1 MHz.
ac dec 20 10 10meg
meas ac vref_gain max vdb(xdut.xchain.vref) from=10 to=10meg
meas ac filtered_gain max vdb(xdut.xchain.xbref.inp_filtered) from=10 to=10meg
meas ac vtop_gain max vdb(xdut.vtop) from=10 to=10meg
meas ac vsel_gain max vdb(xdut.xchain.vsel) from=10 to=10meg
meas ac out_gain max vdb(out) from=10 to=10meg
let vref_worst_db = -vref_gain
let filtered_worst_db = -filtered_gain
let vtop_worst_db = -vtop_gain
let vsel_worst_db = -vsel_gain
let out_worst_db = -out_gain
meas ac decoder_gain find vdb(xdut.xchain.decoder_supply) at=1meg
let decoder_1mhz_db = -decoder_gain
print decoder_1mhz_db
print vref_worst_db filtered_worst_db vtop_worst_db vsel_worst_db out_worst_db

* write the rejection of each node
let vref_db = -vdb(xdut.xchain.vref)
let filtered_db = -vdb(xdut.xchain.xbref.inp_filtered)
let vtop_db = -vdb(xdut.vtop)
let vsel_db = -vdb(xdut.xchain.vsel)
let decoder_db = -vdb(xdut.xchain.decoder_supply)
let out_db = -vdb(out)
set wr_singlescale
set wr_vecnames
wrdata ripple_nodes.dat vref_db filtered_db vtop_db vsel_db decoder_db out_db
.endc
.end
