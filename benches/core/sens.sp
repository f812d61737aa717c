Kaulin core sensitivity of VREF to each device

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
let vgp = v(vdd) - v(xcore.vrp)
let drive = v(xcore.su) - v(xcore.vrt)
set point = $curplot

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
echo "working point: V_Gp $&vgp V, after power-up $&vgp_powerup V, V(SU) - V(VRT) $&drive V"
if abs(vgp - vgp_powerup) gt 0.02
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
echo "vref_v = $&vref_v"

* offset each transistor by +-1 mV of the kit's delvto, one at a time
* Each figure is dVREF/d(delvto) in V/V. delvto adds to the threshold of an nfet and
* subtracts from the threshold magnitude of a pfet. A device whose threshold moves by
* less than half or more than one and a half times the offset stops the run. The window
* is that wide because the stacked start-up devices move their own source voltage.
set step = 1e-3
foreach dev xmp1_0 xmp1_1 xmp1_2 xmp1_3 xmp2_0 xmp2_1 xmp3_0 xmp3_1 xmp3_2 xmp3_3 xmp4_0 xmp4_1 xmp4_2 xmp4_3 xmp5_0 xmp5_1 xm4p xmsu_0 xmsu_1 xmsu_2 xmsu_3 xmsu_4 xmse
  setplot $base
  let start = @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[delvto]
  alter @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[delvto] = start + $step
  op
  let vth_plus = @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[vth]
  set plus = $curplot
  setplot $base
  alter @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[delvto] = start - $step
  op
  set minus = $curplot
  let moved = abs({$plus}.vth_plus - @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[vth]) / (2 * $step)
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
  alter @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8[delvto] = start
  destroy $plus $minus
end

foreach dev xm3p
  setplot $base
  let start = @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  alter @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto] = start + $step
  op
  let vth_plus = @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vth]
  set plus = $curplot
  setplot $base
  alter @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto] = start - $step
  op
  set minus = $curplot
  let moved = abs({$plus}.vth_plus - @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vth]) / (2 * $step)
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
  alter @m.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto] = start
  destroy $plus $minus
end

foreach dev xm4n xm3n xmn1_0 xmn1_1 xmn1_2 xmn1_3 xmn1_4 xmn1_5 xmn1_6 xmn1_7 xmn1_8 xmn1_9 xmn1_10 xmn1_11 xmn1_12 xmn1_13 xmn1_14 xmn1_15 xmn2_0 xmn2_1 xmn3_0 xmn3_1 xmn3_2 xmn3_3 xmn3_4 xmn3_5 xmn3_6 xmn3_7 xmn4_0 xmn4_1 xmn4_2 xmn4_3 xmn5_0 xmn5_1 xmb xmbr_0 xmbr_1 xmbo_0 xmbo_1 xmsc1 xmsc2 xmsd1 xmsd2 xms1 xms2 xmsb
  setplot $base
  let start = @m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[delvto]
  alter @m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[delvto] = start + $step
  op
  let vth_plus = @m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[vth]
  set plus = $curplot
  setplot $base
  alter @m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[delvto] = start - $step
  op
  set minus = $curplot
  let moved = abs({$plus}.vth_plus - @m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[vth]) / (2 * $step)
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
  alter @m.xcore.{$dev}.msky130_fd_pr__nfet_01v8[delvto] = start
  destroy $plus $minus
end

* change the body of one segment of each resistor by +-0.1 %, one at a time
* Each figure is dVREF/dR in V per ohm, with the segment's body and head resistance. The
* segments of one resistor carry one current, so one segment stands for each of them.
set rstep = 1e-3
foreach seg xr1_0 xr2_0 xr2_17 xr3_0 xr3_10 xr4_0 xrf_0
  setplot $base
  let start = @r.xcore.{$seg}.rbody[resistance]
  let head = @r.xcore.{$seg}.rhead[resistance]
  alter @r.xcore.{$seg}.rbody[resistance] = start * (1 + $rstep)
  op
  set plus = $curplot
  setplot $base
  alter @r.xcore.{$seg}.rbody[resistance] = start * (1 - $rstep)
  op
  set minus = $curplot
  let s = ({$plus}.v(vref) - v(vref)) / (2 * $rstep * {$base}.start)
  let jump = abs({$plus}.v(vref) - {$base}.v(vref)) + abs(v(vref) - {$base}.v(vref))
  if jump gt 0.05
    echo "error: VREF jumped by $&jump V when $seg moved"
    quit 1
  end
  echo "s_$seg = $&s"
  setplot $base
  echo "rbody_$seg = $&start"
  echo "rhead_$seg = $&head"
  alter @r.xcore.{$seg}.rbody[resistance] = start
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
.endc
.end
