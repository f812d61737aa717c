Kaulin core reference under mismatch

VDD vdd 0 dc {vdd}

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
