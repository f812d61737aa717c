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

* list the transistors by model
* The lists name every transistor of the core, each unit of a stack on its own, because
* scripts/core_budget.py asks for a figure of each one in the netlist.
set pfets = ( xmp1_0a xmp1_0b xmp1_0c xmp1_1a xmp1_1b xmp1_1c xmp1_2a xmp1_2b xmp1_2c )
set pfets = ( $pfets xmp1_3a xmp1_3b xmp1_3c xmp2_0a xmp2_0b xmp2_0c xmp2_1a xmp2_1b xmp2_1c )
set pfets = ( $pfets xmp3_0 xmp3_1 xmp3_2 xmp3_3 xmp4_0a xmp4_0b xmp4_0c xmp4_1a xmp4_1b xmp4_1c )
set pfets = ( $pfets xmp4_2a xmp4_2b xmp4_2c xmp4_3a xmp4_3b xmp4_3c xmp5_0a xmp5_0b xmp5_0c )
set pfets = ( $pfets xmp5_1a xmp5_1b xmp5_1c xm4p xmsu_0 xmsu_1 xmsu_2 xmsu_3 xmsu_4 xmse xmsk )
set pfets = ( $pfets xmsp1 xmsn1a xmsn1b xmsn1c xmsn3 xmhp1 xmrp )
set lvtfets = ( xm3p xmsi1 xmha xmhb xmhc xmcp xmhu xmhp2 )
set nfets = ( xm4n xm3n xmn1_0a xmn1_0b xmn1_1a xmn1_1b xmn1_2a xmn1_2b xmn1_3a xmn1_3b )
set nfets = ( $nfets xmn1_4a xmn1_4b xmn1_5a xmn1_5b xmn1_6a xmn1_6b xmn1_7a xmn1_7b xmn1_8a )
set nfets = ( $nfets xmn1_8b xmn1_9a xmn1_9b xmn1_10a xmn1_10b xmn1_11a xmn1_11b xmn1_12a xmn1_12b )
set nfets = ( $nfets xmn1_13a xmn1_13b xmn1_14a xmn1_14b xmn1_15a xmn1_15b xmn2_0a xmn2_0b xmn2_1a )
set nfets = ( $nfets xmn2_1b xmn3_0 xmn3_1 xmn3_2 xmn3_3 xmn3_4 xmn3_5 xmn3_6 xmn3_7 xmn4_0a )
set nfets = ( $nfets xmn4_0b xmn4_1a xmn4_1b xmn4_2a xmn4_2b xmn4_3a xmn4_3b xmn5_0a xmn5_0b )
set nfets = ( $nfets xmn5_1a xmn5_1b xmb xmbr_0 xmbr_1 xmbo_0 xmbo_1 xmsc1 xmsc2 xmsd1 xmsd2 )
set nfets = ( $nfets xmsd3 xms1 xms2_0 xms2_1 xms2_2 xms2_3 xmsb xmsp2 xmsp3 xmsn2 xmsi2 xmhd1 xmhd2 )
set nfets = ( $nfets xmhd3 xmhd4 xmcn )
set nfets = ( $nfets xmhe xmhs1 xmhs2 xmhn1 xmhn2 xmrn xmhd5 )

* offset each transistor by +-1 mV of the kit's delvto, one at a time
* Each figure is dVREF/d(delvto) in V/V. delvto adds to the threshold of an nfet and
* subtracts from the threshold magnitude of a pfet. A device whose threshold moves by
* less than half or more than one and a half times the offset stops the run. The window
* is that wide because the stacked start-up devices move their own source voltage.
set step = 1e-3
foreach dev $pfets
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

foreach dev $lvtfets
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

foreach dev $nfets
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
* segments of one resistor carry one current, so one segment of each length stands for
* each of them. RZ1 and RZ2 carry no DC current, and their figures show it.
set rstep = 1e-3
foreach seg xr1_0 xr2_0 xr2_17 xr3_0 xr3_10 xr4_0 xrf_0 xrz1_0 xrz2_0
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
