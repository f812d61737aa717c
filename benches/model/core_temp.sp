Kaulin model block run of the core over temperature
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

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
destroy $powerup

* VREF and both generator voltages, up and down from 25 C
set wr_singlescale
set wr_vecnames
dc temp 25 125 5
let vgn = v(xcore.vrn)
let vgp = v(vdd) - v(xcore.vrp)
wrdata core_temp_up.dat v(vref) vgn vgp
let end = vgp[length(vgp) - 1]
set vgp_hot = "$&end"
dc temp 25 -40 -5
let vgn = v(xcore.vrn)
let vgp = v(vdd) - v(xcore.vrp)
wrdata core_temp_down.dat v(vref) vgn vgp
let end = vgp[length(vgp) - 1]
set vgp_cold = "$&end"

* power up at both ends of the sweep
* The sweep follows one working point from 25 C, and a power-up at each end must reach
* the same V_Gp within 20 mV.
option temp=125
tran 0.5u 300u uic
let end = v(vdd)[length(v(vdd)) - 1] - v(xcore.vrp)[length(v(vdd)) - 1]
echo "hot end: V_Gp $vgp_hot V in the sweep, $&end V after power-up"
if abs(end - $vgp_hot) gt 0.02
  echo "error: the sweep left the working point of power-up at 125 C"
  quit 1
end
option temp=-40
tran 0.5u 300u uic
let end = v(vdd)[length(v(vdd)) - 1] - v(xcore.vrp)[length(v(vdd)) - 1]
echo "cold end: V_Gp $vgp_cold V in the sweep, $&end V after power-up"
if abs(end - $vgp_cold) gt 0.02
  echo "error: the sweep left the working point of power-up at -40 C"
  quit 1
end
.endc
.end
