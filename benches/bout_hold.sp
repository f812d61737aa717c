Kaulin output buffer alone through a held power-up
* buf_out alone, with its bias sink, its input and HOLD from sources, into 10 pF. The
* supply ramps in tramp, the input reaches the tap of code at tin, and HOLD, high at CMOS
* level from VDD = von on, falls at trel. hold_ua is what the hold adds to the supply
* current, and peak_mv how far OUT rises above its final value after the release.
.include $ROOT/cells/kaulin.spice

.param code=2 tramp=10u tin=20u trel=40u tstop=400u von=0.5

* supply ramp
VDD vdd 0 PWL(0 0 {tramp} {vdd})

* bias sink of the core, up with the supply
* The sink loses its current as IBIAS nears VSS, as the core's NMOS sink does.
BIBIAS ibias 0 I = 1u * min(1, time / {tramp}) * min(1, max(v(ibias), 0) / 0.1)

* tap of code, arriving at tin in 5 us
VIN inp 0 PWL(0 0 {tin} 0 {tin+5u} {code*0.512/64})

* hold, high from VDD = von, falling at trel in 100 ns
BHOLD hold 0 V = v(vdd) * (v(vdd) > {von} ? 1 : 0) * min(1, max(0, ({trel} + 100n - time) / 100n))

XBOUT vdd 0 inp out out ibias hold buf_out
* regulator input
CLOAD out 0 10p

.tran 0.1u {tstop} 0 0.5u

* times for the measures below
.csparam trel={trel}
.csparam tstop={tstop}

.control
save v(out) v(inp) v(hold) v(vdd) i(vdd) v(xbout.x1) v(xbout.hg)
run

* measure the hold, the supply current held and released, and the end
let t_held = trel - 10u
let t_free = tstop - 50u
let t_end = tstop - 1u
meas tran out_held max v(out) from=0 to=$&trel
meas tran idd_held avg i(vdd) from=$&t_held to=$&trel
meas tran idd_free avg i(vdd) from=$&t_free to=$&tstop
meas tran out_final find v(out) at=$&t_end
meas tran out_max max v(out) from=$&trel to=$&tstop

* report the hold's supply current and the rise above the final value
let hold_ua = (idd_free - idd_held) * 1e6
let peak_mv = (out_max - out_final) * 1e3
echo "hold_ua = $&hold_ua"
echo "peak_mv = $&peak_mv"

* write output, input, hold, supply and the gates of MN6 and MHX
let vout = v(out)
let vin = v(inp)
let vhold = v(hold)
let vsupply = v(vdd)
let x1 = v(xbout.x1)
let hg = v(xbout.hg)
set wr_singlescale
set wr_vecnames
wrdata bout_hold.dat vout vin vhold vsupply x1 hg
.endc
.end
