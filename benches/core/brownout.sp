Kaulin core brown-out threshold and hysteresis

.param vlow=1.0 tdown=1m tup=1m
.param tstop={300u+tdown+tup+300u}
.csparam ramp_start=300u
.csparam ramp_turn={300u+tdown}
.csparam ramp_end={300u+tdown+tup}

* power-up, then a slow triangle from the corner's supply to vlow and back
VDD vdd 0 PWL(0 0 10u {vdd} 300u {vdd} {300u+tdown} {vlow} {300u+tdown+tup} {vdd})

XCORE vdd 0 vref ibref ibout hold vref_core

* buffer inputs and wire loads on VREF, IBREF and IBOUT
.include $ROOT/benches/core/loads.spice

* run 300 us past the triangle, at most 1 us a step
.tran 0.2u {tstop} 0 1u

.control
set num_threads=1
save v(vref) v(vdd) v(hold) v(xcore.sat) v(xcore.d4n)
run

* write reference, supply, hold, sense and error node
let vref = v(vref)
let vsupply = v(vdd)
let hold = v(hold)
let sat = v(xcore.sat)
let d4n = v(xcore.d4n)
set wr_singlescale
set wr_vecnames
wrdata core_brownout.dat vref vsupply hold sat d4n

* samples on the way down and on the way up
let down = (time ge ramp_start) * (time le ramp_turn)
let up = (time gt ramp_turn) * (time le ramp_end + 100u)

* supply where HOLD first rises on the way down and last falls on the way up
* HOLD counts as high above half the supply. The release includes the hold's own delay.
let held = v(hold) gt (0.5 * v(vdd))
let first_held = vecmin(time * held * down + ramp_end * (1 - held * down))
let last_held = vecmax(time * held * up)
meas tran hold_trip_v find v(vdd) at=$&first_held > /dev/null
meas tran hold_release_v find v(vdd) at=$&last_held > /dev/null
let hysteresis_mv = 1000 * (hold_release_v - hold_trip_v)

* supply where the saturation sense SAT falls and rises again, without the hold's delay
let low = v(xcore.sat) lt (0.5 * v(vdd))
let first_low = vecmin(time * low * down + ramp_end * (1 - low * down))
let last_low = vecmax(time * low * up)
meas tran sat_trip_v find v(vdd) at=$&first_low > /dev/null
meas tran sat_release_v find v(vdd) at=$&last_low > /dev/null

* rise of D4N above its working point when HOLD trips and over the whole triangle, and of
* VREF above its final value while HOLD is low
meas tran d4n_before find v(xcore.d4n) at=$&ramp_start > /dev/null
meas tran d4n_trip find v(xcore.d4n) at=$&first_held > /dev/null
let d4n_trip_mv = 1000 * (d4n_trip - d4n_before)
let d4n_rise_mv = 1000 * (vecmax(v(xcore.d4n) * (down + up)) - d4n_before)
let final = v(vref)[length(time) - 1]
let vref_free_peak_mv = 1000 * vecmax((v(vref) - final) * (1 - held) * (time ge ramp_start))

* print the figures
foreach name hold_trip_v hold_release_v hysteresis_mv sat_trip_v sat_release_v d4n_trip_mv d4n_rise_mv vref_free_peak_mv
  let value = $name
  echo "$name = $&value"
end
.endc
.end
