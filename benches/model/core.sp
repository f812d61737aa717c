Kaulin model block run of the core
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/model_devices.spice

VDD vdd 0 dc {vdd} ac 1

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

* base point
op
set base = $curplot
let vref_v = v(vref)
let vgn_v = v(xcore.vrn)
let vgp_v = v(vdd) - v(xcore.vrp)

* currents of the summing node
* The buffer input on VREF draws no DC current, so R3 carries I(MP4) - I(MN4).
let i_mp4_ua = 0
foreach dev $core_mp4
  let i_mp4_ua = i_mp4_ua + 1e6 * abs(@m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[id])
end
let i_mn4_ua = 0
foreach dev $core_mn4
  let i_mn4_ua = i_mn4_ua + 1e6 * abs(@m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[id])
end
foreach name vref_v vgn_v vgp_v i_mp4_ua i_mn4_ua
  let value = $name
  echo "$name = $&value"
end

* offset each transistor by +-1 mV of the kit's delvto, one at a time
* Each figure is dVREF/d(delvto) in V/V. A device whose threshold moves by less than half
* or more than one and a half times the offset stops the run.
set step = 1e-3
let index = 0
foreach dev $core_fets
  let index = index + 1
  set kind = $core_models[$&index]
  setplot $base
  let start = @m.xcore.{$dev}.msky130_fd_pr__{$kind}[delvto]
  alter @m.xcore.{$dev}.msky130_fd_pr__{$kind}[delvto] = start + $step
  op
  let vth_plus = @m.xcore.{$dev}.msky130_fd_pr__{$kind}[vth]
  set plus = $curplot
  setplot $base
  alter @m.xcore.{$dev}.msky130_fd_pr__{$kind}[delvto] = start - $step
  op
  set minus = $curplot
  let moved = abs({$plus}.vth_plus - @m.xcore.{$dev}.msky130_fd_pr__{$kind}[vth]) / (2 * $step)
  let s = ({$plus}.v(vref) - v(vref)) / (2 * $step)
  let jump = abs({$plus}.v(vref) - {$base}.v(vref)) + abs(v(vref) - {$base}.v(vref))
  if moved lt 0.5 or moved gt 1.5
    echo "error: delvto of $dev moved its threshold by $&moved of the offset"
    quit 1
  end
  if jump gt 0.05
    echo "error: VREF jumped by $&jump V when $dev moved"
    quit 1
  end
  echo "s_$dev = $&s"
  setplot $base
  alter @m.xcore.{$dev}.msky130_fd_pr__{$kind}[delvto] = start
  destroy $plus $minus
end

* change the body of each resistor segment by +-0.1 %, one at a time
* Each figure is dVREF/dR in V per ohm, with the segment's body and head resistance.
set rstep = 1e-3
foreach dev $core_res
  setplot $base
  let start = @r.xcore.{$dev}.rbody[resistance]
  let head = @r.xcore.{$dev}.rhead[resistance]
  alter @r.xcore.{$dev}.rbody[resistance] = start * (1 + $rstep)
  op
  set plus = $curplot
  setplot $base
  alter @r.xcore.{$dev}.rbody[resistance] = start * (1 - $rstep)
  op
  set minus = $curplot
  let s = ({$plus}.v(vref) - v(vref)) / (2 * $rstep * {$base}.start)
  let jump = abs({$plus}.v(vref) - {$base}.v(vref)) + abs(v(vref) - {$base}.v(vref))
  if jump gt 0.05
    echo "error: VREF jumped by $&jump V when $dev moved"
    quit 1
  end
  echo "s_$dev = $&s"
  setplot $base
  echo "rbody_$dev = $&start"
  echo "rhead_$dev = $&head"
  alter @r.xcore.{$dev}.rbody[resistance] = start
  destroy $plus $minus
end

* check that every offset was undone
op
let undone = abs(v(vref) - {$base}.vref_v)
echo "restored VREF differs by $&undone V"
if undone gt 1e-6
  echo "error: VREF did not return to its base value"
  quit 1
end

* noise density at VREF
noise v(vref) vdd dec 10 0.1 1e6
setplot previous
set wr_singlescale
set wr_vecnames
wrdata core_noise.dat onoise_spectrum
echo "noise written"
.endc
.end
