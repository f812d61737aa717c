Kaulin core alone, start-up after a supply ramp

.param tramp=10u

* supply ramp
VDD vdd 0 PWL(0 0 {tramp} {vdd})

XCORE vdd 0 vref ibref ibout hold vref_core

* buffer inputs and wire loads on VREF, IBREF and IBOUT
.include $ROOT/benches/core/loads.spice

.tran 0.5u {tramp+300u}

.control
set num_threads=1
save v(vref) v(xcore.su) v(xcore.vrt)
run

* write reference and start-up drive
* The start-up counts as on while SU lies within 50 mV of the R1 tap VRT (about 0.26 V) or
* above it. Its kick devices MS1, MS2 and MSB need SU well above that level, so the bound flags
* any start-up that has not let go.
let vref = v(vref)
let startup_drive = v(xcore.su) - v(xcore.vrt)
set wr_singlescale
set wr_vecnames
wrdata startup_core.dat vref startup_drive

* final values and overshoot
let last = length(vref) - 1
let vref_final_v = vref[last]
let startup_drive_final_v = startup_drive[last]
let vref_overshoot_pct = 100 * (vecmax(vref) - vref_final_v) / vref_final_v

* release of the start-up, from the start of the ramp
meas tran release when startup_drive=-0.05 fall=last > /dev/null
let release_us = 1e6 * release

* print the figures
foreach name vref_final_v vref_overshoot_pct startup_drive_final_v release_us
  let value = $name
  echo "$name = $&value"
end
.endc
.end
