Kaulin core alone through a supply dip

.param vdip=1.0 tdown=1u tdip=20u tup=10u tstart=300u
.param tstop={tstart+tdown+tdip+tup+300u}
.csparam dip_start={tstart}
.csparam dip_end={tstart+tdown+tdip+tup}
.csparam run_end={tstart+tdown+tdip+tup+300u}

* power-up, then a dip to vdip at tstart: down in tdown, tdip low, back in tup
VDD vdd 0 PWL(0 0 10u {vdd} {tstart} {vdd} {tstart+tdown} {vdip} {tstart+tdown+tdip} {vdip} {tstart+tdown+tdip+tup} {vdd})

XCORE vdd 0 vref ibref ibout hold vref_core

* buffer inputs and wire loads on VREF, IBREF and IBOUT
.include $ROOT/benches/core/loads.spice

* run 300 us past the dip, at most 0.5 us a step
.tran 0.1u {tstop} 0 0.5u

.control
set num_threads=1
save v(vref) v(vdd) v(hold) v(xcore.su) v(xcore.vrn) v(xcore.vrp) v(xcore.gnp) v(xcore.gpn) v(xcore.d4n) v(xcore.d4p) v(xcore.s3n) v(xcore.rd) v(xcore.prdy) v(xcore.nrdy) v(xcore.clamp) v(xcore.holdp)
run

* write reference, supply, hold and the sense nodes
let vref = v(vref)
let vsupply = v(vdd)
let hold = v(hold)
let prdy = v(xcore.prdy)
let nrdy = v(xcore.nrdy)
let rd = v(xcore.rd)
let clamp = v(xcore.clamp)
let holdp = v(xcore.holdp)
let su = v(xcore.su)
let vgp = v(vdd) - v(xcore.vrp)
let vgn = v(xcore.vrn)
let gpn = v(xcore.gpn)
let gnp = v(xcore.gnp)
let d4n = v(xcore.d4n)
let d4p = v(xcore.d4p)
let s3n = v(xcore.s3n)
set wr_singlescale
set wr_vecnames
wrdata core_dip.dat vref vsupply hold prdy nrdy rd clamp holdp su vgp vgn gpn gnp d4n d4p s3n

* samples from the dip's start on
let after = time ge dip_start

* reference and error nodes before the dip
meas tran vref_before find v(vref) at=$&dip_start > /dev/null
meas tran d4n_before find v(xcore.d4n) at=$&dip_start > /dev/null
meas tran d4p_before find v(xcore.d4p) at=$&dip_start > /dev/null
let d4n_before_v = d4n_before
let d4p_before_v = d4p_before

* peak of VREF after the dip starts, over all of the run and while HOLD is low
* buf_out holds OUT at VSS while HOLD is high, so OUT can follow only the second figure.
let rise = (v(vref) - vref_before) * after
let held = v(hold) gt (0.5 * v(vdd))
let vref_peak_mv = 1000 * vecmax(rise)
let vref_free_peak_mv = 1000 * vecmax(rise * (1 - held))

* range of each error node after the dip starts
let d4n_top_v = vecmax(v(xcore.d4n) * after)
let d4p_bottom_v = vecmin(v(xcore.d4p) * after + 2 * (1 - after))

* first rise and last fall of HOLD, from the dip's start and end, 0 when it stays low
let held_after = held * after
let hold_rise_us = 1e6 * (vecmin(time * held_after + run_end * (1 - held_after)) - dip_start)
let hold_rise_us = hold_rise_us * (hold_rise_us lt 1e6 * (run_end - dip_start))
let hold_release_us = 1e6 * (vecmax(time * held_after) - dip_end)

* time from the end of the dip until VREF stays within 1 % of its value before it
let outside = abs(v(vref) - vref_before) gt (0.01 * vref_before)
let vref_settle_us = 1e6 * (vecmax(time * outside * after) - dip_end)
let hold_margin_us = hold_release_us - vref_settle_us

* print the figures
foreach name vref_peak_mv vref_free_peak_mv vref_settle_us hold_rise_us hold_release_us hold_margin_us d4n_before_v d4n_top_v d4p_before_v d4p_bottom_v
  let value = $name
  echo "$name = $&value"
end
.endc
.end
