Kaulin core headroom of every branch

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
let vgp = v(vdd) - v(xcore.vrp)
let drive = v(xcore.su) - v(xcore.vrt)

* V_DS and V_DSAT of one device of each branch
* R1, M4N and GPN diode branches: MP1, MP2, M4N, MP3, M3N. R2, M4P and GNP diode
* branches: MN1, MN2, M4P, MN3, M3P. Summing branch: MP4, MN4. Bias copy, diode and
* sinks: MP5, MN5, MB, MBR, MBO. The start-up, sense and hold devices work as switches
* and are left out. The V_DS of a stacked unit is that of its drain-side device, and
* vds_stack gives the V_DS of the whole stack.
let vds_mp1 = abs(@m.xcore.xmp1_0c.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mp1 = abs(@m.xcore.xmp1_0c.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_mp1 = vds_mp1 - vdsat_mp1
let vds_stack_mp1 = abs(@m.xcore.xmp1_0a.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xcore.xmp1_0b.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xcore.xmp1_0c.msky130_fd_pr__pfet_01v8[vds])
let vds_mp2 = abs(@m.xcore.xmp2_0c.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mp2 = abs(@m.xcore.xmp2_0c.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_mp2 = vds_mp2 - vdsat_mp2
let vds_stack_mp2 = abs(@m.xcore.xmp2_0a.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xcore.xmp2_0b.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xcore.xmp2_0c.msky130_fd_pr__pfet_01v8[vds])
let vds_m4n = abs(@m.xcore.xm4n.msky130_fd_pr__nfet_01v8[vds])
let vdsat_m4n = abs(@m.xcore.xm4n.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_m4n = vds_m4n - vdsat_m4n
let vds_mp3 = abs(@m.xcore.xmp3_0.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mp3 = abs(@m.xcore.xmp3_0.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_mp3 = vds_mp3 - vdsat_mp3
let vds_m3n = abs(@m.xcore.xm3n.msky130_fd_pr__nfet_01v8[vds])
let vdsat_m3n = abs(@m.xcore.xm3n.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_m3n = vds_m3n - vdsat_m3n
let vds_mn1 = abs(@m.xcore.xmn1_0b.msky130_fd_pr__nfet_01v8[vds])
let vdsat_mn1 = abs(@m.xcore.xmn1_0b.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_mn1 = vds_mn1 - vdsat_mn1
let vds_stack_mn1 = abs(@m.xcore.xmn1_0a.msky130_fd_pr__nfet_01v8[vds]) + abs(@m.xcore.xmn1_0b.msky130_fd_pr__nfet_01v8[vds])
let vds_mn2 = abs(@m.xcore.xmn2_0b.msky130_fd_pr__nfet_01v8[vds])
let vdsat_mn2 = abs(@m.xcore.xmn2_0b.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_mn2 = vds_mn2 - vdsat_mn2
let vds_stack_mn2 = abs(@m.xcore.xmn2_0a.msky130_fd_pr__nfet_01v8[vds]) + abs(@m.xcore.xmn2_0b.msky130_fd_pr__nfet_01v8[vds])
let vds_m4p = abs(@m.xcore.xm4p.msky130_fd_pr__pfet_01v8[vds])
let vdsat_m4p = abs(@m.xcore.xm4p.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_m4p = vds_m4p - vdsat_m4p
let vds_mn3 = abs(@m.xcore.xmn3_0.msky130_fd_pr__nfet_01v8[vds])
let vdsat_mn3 = abs(@m.xcore.xmn3_0.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_mn3 = vds_mn3 - vdsat_mn3
let vds_m3p = abs(@m.xcore.xm3p.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat_m3p = abs(@m.xcore.xm3p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_m3p = vds_m3p - vdsat_m3p
let vds_mp4 = abs(@m.xcore.xmp4_0c.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mp4 = abs(@m.xcore.xmp4_0c.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_mp4 = vds_mp4 - vdsat_mp4
let vds_stack_mp4 = abs(@m.xcore.xmp4_0a.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xcore.xmp4_0b.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xcore.xmp4_0c.msky130_fd_pr__pfet_01v8[vds])
let vds_mn4 = abs(@m.xcore.xmn4_0b.msky130_fd_pr__nfet_01v8[vds])
let vdsat_mn4 = abs(@m.xcore.xmn4_0b.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_mn4 = vds_mn4 - vdsat_mn4
let vds_stack_mn4 = abs(@m.xcore.xmn4_0a.msky130_fd_pr__nfet_01v8[vds]) + abs(@m.xcore.xmn4_0b.msky130_fd_pr__nfet_01v8[vds])
let vds_mp5 = abs(@m.xcore.xmp5_0c.msky130_fd_pr__pfet_01v8[vds])
let vdsat_mp5 = abs(@m.xcore.xmp5_0c.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_mp5 = vds_mp5 - vdsat_mp5
let vds_stack_mp5 = abs(@m.xcore.xmp5_0a.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xcore.xmp5_0b.msky130_fd_pr__pfet_01v8[vds]) + abs(@m.xcore.xmp5_0c.msky130_fd_pr__pfet_01v8[vds])
let vds_mn5 = abs(@m.xcore.xmn5_0b.msky130_fd_pr__nfet_01v8[vds])
let vdsat_mn5 = abs(@m.xcore.xmn5_0b.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_mn5 = vds_mn5 - vdsat_mn5
let vds_stack_mn5 = abs(@m.xcore.xmn5_0a.msky130_fd_pr__nfet_01v8[vds]) + abs(@m.xcore.xmn5_0b.msky130_fd_pr__nfet_01v8[vds])
let vds_mb = abs(@m.xcore.xmb.msky130_fd_pr__nfet_01v8[vds])
let vdsat_mb = abs(@m.xcore.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_mb = vds_mb - vdsat_mb
let vds_mbr = abs(@m.xcore.xmbr_0.msky130_fd_pr__nfet_01v8[vds])
let vdsat_mbr = abs(@m.xcore.xmbr_0.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_mbr = vds_mbr - vdsat_mbr
let vds_mbo = abs(@m.xcore.xmbo_0.msky130_fd_pr__nfet_01v8[vds])
let vdsat_mbo = abs(@m.xcore.xmbo_0.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_mbo = vds_mbo - vdsat_mbo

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

* smallest headroom
let headroom_min = 10
foreach name headroom_mp1 headroom_mp2 headroom_m4n headroom_mp3 headroom_m3n headroom_mn1 headroom_mn2 headroom_m4p headroom_mn3 headroom_m3p headroom_mp4 headroom_mn4 headroom_mp5 headroom_mn5 headroom_mb headroom_mbr headroom_mbo
  let value = $name
  if value lt headroom_min
    let headroom_min = value
  end
end

* print the figures
foreach name vref_v vds_mp1 vdsat_mp1 headroom_mp1 vds_mp2 vdsat_mp2 headroom_mp2 vds_m4n vdsat_m4n headroom_m4n vds_mp3 vdsat_mp3 headroom_mp3 vds_m3n vdsat_m3n headroom_m3n vds_mn1 vdsat_mn1 headroom_mn1 vds_mn2 vdsat_mn2 headroom_mn2 vds_m4p vdsat_m4p headroom_m4p vds_mn3 vdsat_mn3 headroom_mn3 vds_m3p vdsat_m3p headroom_m3p vds_mp4 vdsat_mp4 headroom_mp4 vds_mn4 vdsat_mn4 headroom_mn4 vds_mp5 vdsat_mp5 headroom_mp5 vds_mn5 vdsat_mn5 headroom_mn5 vds_mb vdsat_mb headroom_mb vds_mbr vdsat_mbr headroom_mbr vds_mbo vdsat_mbo headroom_mbo vds_stack_mp1 vds_stack_mp2 vds_stack_mp4 vds_stack_mp5 vds_stack_mn1 vds_stack_mn2 vds_stack_mn4 vds_stack_mn5 headroom_min
  let value = $name
  echo "$name = $&value"
end
.endc
.end
