Kaulin core alone through a supply dip

.param vdip=1.0

* power-up, then a dip to vdip at 300 us: 1 us down, 20 us low, 10 us back
VDD vdd 0 PWL(0 0 10u {vdd} 300u {vdd} 301u {vdip} 321u {vdip} 331u {vdd})

XCORE vdd 0 vref ibref ibout hold vref_core

* buffer inputs and wire loads on VREF, IBREF and IBOUT
.include $ROOT/benches/core/loads.spice

* run 300 us past the dip, at most 0.5 us a step
.tran 0.1u 631u 0 0.5u

.control
set num_threads=1
save v(vref) v(vdd) v(hold) v(xcore.su) v(xcore.vrn) v(xcore.vrp) v(xcore.gnp) v(xcore.d4n) v(xcore.prdy) v(xcore.nrdy) v(xcore.clamp) v(xcore.holdp)
run

* write reference, supply, hold and the sense nodes
let vref = v(vref)
let vsupply = v(vdd)
let hold = v(hold)
let prdy = v(xcore.prdy)
let nrdy = v(xcore.nrdy)
let clamp = v(xcore.clamp)
let holdp = v(xcore.holdp)
let su = v(xcore.su)
let vgp = v(vdd) - v(xcore.vrp)
let vgn = v(xcore.vrn)
let gnp = v(xcore.gnp)
let d4n = v(xcore.d4n)
set wr_singlescale
set wr_vecnames
wrdata core_dip.dat vref vsupply hold prdy nrdy clamp holdp su vgp vgn gnp d4n

* reference before the dip and its peak after it
meas tran vref_before find v(vref) at=299u > /dev/null
meas tran vref_top max v(vref) from=300u to=631u > /dev/null
let vref_peak_mv = 1000 * (vref_top - vref_before)

* hold rise after the dip starts, and its fall after the dip ends
meas tran hold_up when v(hold)=0.5 rise=1 from=300u > /dev/null
meas tran hold_down when v(hold)=0.9 fall=last > /dev/null
let hold_rise_us = 1e6 * (hold_up - 300u)
let hold_release_us = 1e6 * (hold_down - 331u)

* time from the end of the dip until VREF stays within 0.5 % of its value before it
let level = 0.995 * vref_before
meas tran vref_in when v(vref)=$&level rise=last > /dev/null
let vref_settle_us = 1e6 * (vref_in - 331u)
let hold_margin_us = hold_release_us - vref_settle_us

* print the figures
foreach name vref_peak_mv vref_settle_us hold_rise_us hold_release_us hold_margin_us
  let value = $name
  echo "$name = $&value"
end
.endc
.end
