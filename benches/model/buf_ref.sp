Kaulin model block run of buf_ref
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/model_devices.spice
.include $SIGNOFF_DIR/model_levels.spice

VDD vdd 0 dc {vdd}

* input at VREF of the core run, through 1 kOhm
VIN drive 0 dc {vref_level} ac 1
RIN drive inp 1k

* core as the bias source
XCORE vdd 0 vref ibref ibout hold vref_core

* buffer at unity gain into the string
XBREF vdd 0 inp vtop vtop ibref buf_ref
XSTRING vtop 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 rstring

* loads of VREF and IBOUT, as in benches/core/loads.spice
XIN0 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIN1 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIN2 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIN3 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBOUT ibout ibout vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads, as in cells/kaulin.spice
cw_vref vref 0 20f
cw_vtop vtop 0 30f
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
let vtop_v = v(vtop)
let offset_v = v(vtop) - v(inp)
let tap_v = v(t63)
let vgp_v = v(vdd) - v(xcore.vrp)
foreach name vin_v vtop_v offset_v tap_v vgp_v
  let value = $name
  echo "$name = $&value"
end

* offset each transistor by +-1 mV of the kit's delvto, one at a time
* Each figure is dVTOP/d(delvto) in V/V, the input-referred offset per volt of threshold
* at unity gain. A change of more than 20 mV in V_Gp of the core stops the run, since the
* bias would then come from another working point.
set step = 1e-3
let index = 0
foreach dev $bref_fets
  let index = index + 1
  set kind = $bref_models[$&index]
  setplot $base
  let start = @m.xbref.{$dev}.msky130_fd_pr__{$kind}[delvto]
  alter @m.xbref.{$dev}.msky130_fd_pr__{$kind}[delvto] = start + $step
  op
  let vth_plus = @m.xbref.{$dev}.msky130_fd_pr__{$kind}[vth]
  set plus = $curplot
  setplot $base
  alter @m.xbref.{$dev}.msky130_fd_pr__{$kind}[delvto] = start - $step
  op
  set minus = $curplot
  let moved = abs({$plus}.vth_plus - @m.xbref.{$dev}.msky130_fd_pr__{$kind}[vth]) / (2 * $step)
  let s = ({$plus}.v(vtop) - v(vtop)) / (2 * $step)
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
  alter @m.xbref.{$dev}.msky130_fd_pr__{$kind}[delvto] = start
  destroy $plus $minus
end

* change the body of each resistor by +-0.1 %, one at a time
set rstep = 1e-3
foreach dev $bref_res
  setplot $base
  let start = @r.xbref.{$dev}.rbody[resistance]
  let head = @r.xbref.{$dev}.rhead[resistance]
  alter @r.xbref.{$dev}.rbody[resistance] = start * (1 + $rstep)
  op
  set plus = $curplot
  setplot $base
  alter @r.xbref.{$dev}.rbody[resistance] = start * (1 - $rstep)
  op
  set minus = $curplot
  let s = ({$plus}.v(vtop) - v(vtop)) / (2 * $rstep * {$base}.start)
  echo "s_$dev = $&s"
  setplot $base
  echo "rbody_$dev = $&start"
  echo "rhead_$dev = $&head"
  alter @r.xbref.{$dev}.rbody[resistance] = start
  destroy $plus $minus
end

* string segments
foreach dev $string_res
  let body = @r.xstring.{$dev}.rbody[resistance]
  let head = @r.xstring.{$dev}.rhead[resistance]
  echo "rbody_$dev = $&body"
  echo "rhead_$dev = $&head"
end

* check that every offset was undone
op
let undone = abs(v(vtop) - {$base}.vtop_v)
echo "restored VTOP differs by $&undone V"
if undone gt 1e-6
  echo "error: VTOP did not return to its base value"
  quit 1
end

* noise density at tap 63, input held by the source
* inoise is onoise over the gain from VIN, so the two give the gain as well.
noise v(t63) vin dec 10 0.1 1e6
setplot previous
set wr_singlescale
set wr_vecnames
wrdata buf_ref_noise.dat onoise_spectrum inoise_spectrum

* offset over temperature, up and down from 25 C
dc temp 25 125 5
let offset = v(vtop) - v(inp)
let vgp = v(vdd) - v(xcore.vrp)
wrdata buf_ref_temp_up.dat offset vgp
dc temp 25 -40 -5
let offset = v(vtop) - v(inp)
let vgp = v(vdd) - v(xcore.vrp)
wrdata buf_ref_temp_down.dat offset vgp
echo "noise and temperature written"
.endc
.end
