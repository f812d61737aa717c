Kaulin core reference under mismatch

VDD vdd 0 dc {vdd}

XCORE vdd 0 vref ibref ibout hold vref_core

* buffer inputs and wire loads on VREF, IBREF and IBOUT
.include $ROOT/benches/core/loads.spice

.control
set num_threads=1

* solve the working point
* Where the DC iterations fail, the transient fallback runs for 300 us, long enough for
* the core to settle at the cold skewed corners.
optran 1 1 1 100n 300u 0
op
set point = $curplot
let vref_v = v(vref)
let vgn_v = v(xcore.vrn)
let vgp_v = v(vdd) - v(xcore.vrp)
let drive = v(xcore.su) - v(xcore.vrt)

* power up from zero
let level = @vdd[dc]
alter @vdd[pwl] = [ 0 0 10u $&level ]
tran 0.5u 300u uic
let vgp_powerup = v(vdd)[length(v(vdd)) - 1] - v(xcore.vrp)[length(v(vdd)) - 1]
set powerup = $curplot
setplot $point

* refuse a working point that power-up never reaches
* A DC solution can sit on an unstable point of the PMOS generator.
let vgp_powerup = {$powerup}.vgp_powerup
echo "working point: V_Gp $&vgp_v V, after power-up $&vgp_powerup V, V(SU) - V(VRT) $&drive V"
if abs(vgp_v - vgp_powerup) gt 0.02
  echo "error: V_Gp of the working point differs from power-up by more than 20 mV"
  quit 1
end
if drive gt -0.05
  echo "error: the start-up is still on at the working point"
  quit 1
end

* print the figures
foreach name vref_v vgn_v vgp_v
  let value = $name
  echo "$name = $&value"
end
.endc
.end
