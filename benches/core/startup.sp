Kaulin core start-up after a supply ramp

.param tramp=10u

* supply ramp
VDD vdd 0 PWL(0 0 {tramp} {vdd})

XCORE vdd 0 vref ibref ibout vref_core

* input pair units of buf_ref on VREF
XIN0 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIN1 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIN2 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIN3 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bias diodes MPB of buf_ref and buf_out
XBREF ibref ibref vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBOUT ibout ibout vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads, as in cells/kaulin.spice
cw_vref vref 0 20f
cw_ibref ibref 0 20f
cw_ibout ibout 0 20f

.tran 0.5u {tramp+300u}

.control
set num_threads=1
save v(vref) v(xcore.su) v(xcore.vrt)
run

* write reference and start-up drive
* The start-up devices conduct while SU is within 50 mV of the R1 tap VRT or above it.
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
