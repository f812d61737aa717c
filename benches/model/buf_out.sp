Kaulin model block run of buf_out
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/model_devices.spice
.include $SIGNOFF_DIR/model_levels.spice

VDD vdd 0 dc {vdd}

* input at the level of tap 63 in the buf_ref run, through 1 kOhm
VIN drive 0 dc {tap_level} ac 1
RIN drive inp 1k

* core as the bias source
XCORE vdd 0 vref ibref ibout hold vref_core

* buffer at unity gain into the regulator input, released
* HOLD is tied low as after the core's release. With HOLD on the core, the DC sweep down
* in temperature fell to the all-off core at -20 C at tt.
XBOUT vdd 0 inp out out ibout 0 buf_out
CLOAD out 0 10p

* loads of VREF and IBREF, as in benches/core/loads.spice
XIN0 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIN1 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIN2 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIN3 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBREF ibref ibref vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* base point
op
set base = $curplot
let vin_v = v(inp)
let out_v = v(out)
let offset_v = v(out) - v(inp)
let vgp_v = v(vdd) - v(xcore.vrp)
foreach name vin_v out_v offset_v vgp_v
  let value = $name
  echo "$name = $&value"
end

* offset each transistor by +-1 mV of the kit's delvto, one at a time
* Each figure is dOUT/d(delvto) in V/V, the input-referred offset per volt of threshold
* at unity gain. A change of more than 20 mV in V_Gp of the core stops the run, since the
* bias would then come from another working point.
set step = 1e-3
let index = 0
foreach dev $bout_fets
  let index = index + 1
  set kind = $bout_models[$&index]
  setplot $base
  let start = @m.xbout.{$dev}.msky130_fd_pr__{$kind}[delvto]
  alter @m.xbout.{$dev}.msky130_fd_pr__{$kind}[delvto] = start + $step
  op
  let vth_plus = @m.xbout.{$dev}.msky130_fd_pr__{$kind}[vth]
  set plus = $curplot
  setplot $base
  alter @m.xbout.{$dev}.msky130_fd_pr__{$kind}[delvto] = start - $step
  op
  set minus = $curplot
  let moved = abs({$plus}.vth_plus - @m.xbout.{$dev}.msky130_fd_pr__{$kind}[vth]) / (2 * $step)
  let s = ({$plus}.v(out) - v(out)) / (2 * $step)
  let jump = abs({$plus}.v(xcore.vrp) - {$base}.v(xcore.vrp)) + abs(v(xcore.vrp) - {$base}.v(xcore.vrp))
  if moved lt 0.5 or moved gt 1.5
    echo "error: delvto of $dev moved its threshold by $&moved of the offset"
    quit 1
  end
  if jump gt 0.02
    echo "error: V_Gp of the core jumped by $&jump V when $dev moved"
    quit 1
  end
  echo "s_$dev = $&s"
  setplot $base
  alter @m.xbout.{$dev}.msky130_fd_pr__{$kind}[delvto] = start
  destroy $plus $minus
end

* change the body of each resistor by +-0.1 %, one at a time
set rstep = 1e-3
foreach dev $bout_res
  setplot $base
  let start = @r.xbout.{$dev}.rbody[resistance]
  let head = @r.xbout.{$dev}.rhead[resistance]
  alter @r.xbout.{$dev}.rbody[resistance] = start * (1 + $rstep)
  op
  set plus = $curplot
  setplot $base
  alter @r.xbout.{$dev}.rbody[resistance] = start * (1 - $rstep)
  op
  set minus = $curplot
  let s = ({$plus}.v(out) - v(out)) / (2 * $rstep * {$base}.start)
  echo "s_$dev = $&s"
  setplot $base
  echo "rbody_$dev = $&start"
  echo "rhead_$dev = $&head"
  alter @r.xbout.{$dev}.rbody[resistance] = start
  destroy $plus $minus
end

* check that every offset was undone
op
let undone = abs(v(out) - {$base}.out_v)
echo "restored OUT differs by $&undone V"
if undone gt 1e-6
  echo "error: OUT did not return to its base value"
  quit 1
end

* noise density at OUT, input held by the source
* inoise is onoise over the gain from VIN, so the two give the gain as well.
noise v(out) vin dec 10 0.1 1e6
setplot previous
set wr_singlescale
set wr_vecnames
wrdata buf_out_noise.dat onoise_spectrum inoise_spectrum

* offset over temperature, up and down from 25 C
dc temp 25 125 5
let offset = v(out) - v(inp)
let vgp = v(vdd) - v(xcore.vrp)
wrdata buf_out_temp_up.dat offset vgp
dc temp 25 -40 -5
let offset = v(out) - v(inp)
let vgp = v(vdd) - v(xcore.vrp)
wrdata buf_out_temp_down.dat offset vgp
echo "noise and temperature written"
.endc
.end
