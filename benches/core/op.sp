Kaulin core operating point

VDD vdd 0 dc {vdd}

XCORE vdd 0 vref ibref ibout hold vref_core

* buffer inputs and wire loads on VREF, IBREF and IBOUT
.include $ROOT/benches/core/loads.spice

* replicas of M4N and M4P, swept through weak inversion after power-up
* They share no node with the core but the supply, which the ideal source holds.
VGN gate_n 0 dc 0.1 pwl(0 0.1 20u 0.1 300u 0.8)
VDN drain_n 0 dc 0.5
XREPN drain_n gate_n 0 0 sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VGP vdd gate_p dc 0.1 pwl(0 0.1 20u 0.1 300u 1.3)
VDP vdd drain_p dc 0.5
XREPP drain_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1

* solve the working point
* Where the DC iterations fail, the transient fallback runs for 300 us, long enough for
* the core to settle at the cold skewed corners.
optran 1 1 1 100n 300u 0
op
set point = $curplot

* generator and output voltages
let vref_v = v(vref)
let vgn_v = v(xcore.vrn)
let vgp_v = v(vdd) - v(xcore.vrp)
let su_v = v(xcore.su)
let startup_drive_v = v(xcore.su) - v(xcore.vrt)

* branch currents
* Each stacked unit is read at its drain-side device, which carries the unit's current.
let in_ua = 1e6 * abs(@m.xcore.xmp1_0c.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp1_1c.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp1_2c.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp1_3c.msky130_fd_pr__pfet_01v8[id])
let i_m4n_ua = 1e6 * @m.xcore.xm4n.msky130_fd_pr__nfet_01v8[id]
let i_m3n_ua = 1e6 * @m.xcore.xm3n.msky130_fd_pr__nfet_01v8[id]
let ip_ua = 1e6 * (@m.xcore.xmn1_0b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_1b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_2b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_3b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_4b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_5b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_6b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_7b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_8b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_9b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_10b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_11b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_12b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_13b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_14b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn1_15b.msky130_fd_pr__nfet_01v8[id])
let i_m4p_ua = 1e6 * abs(@m.xcore.xm4p.msky130_fd_pr__pfet_01v8[id])
let i_m3p_ua = 1e6 * abs(@m.xcore.xm3p.msky130_fd_pr__pfet_01v8_lvt[id])
let i_mp4_ua = 1e6 * abs(@m.xcore.xmp4_0c.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp4_1c.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp4_2c.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp4_3c.msky130_fd_pr__pfet_01v8[id])
let i_mn4_ua = 1e6 * (@m.xcore.xmn4_0b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn4_1b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn4_2b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn4_3b.msky130_fd_pr__nfet_01v8[id])
let i_r3_ua = 1e6 * abs(@r.xcore.xr3_0.rbody[i])
let i_mp5_ua = 1e6 * abs(@m.xcore.xmp5_0c.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmp5_1c.msky130_fd_pr__pfet_01v8[id])
let i_mn5_ua = 1e6 * (@m.xcore.xmn5_0b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmn5_1b.msky130_fd_pr__nfet_01v8[id])
let i_mb_ua = 1e6 * @m.xcore.xmb.msky130_fd_pr__nfet_01v8[id]
let ibref_ua = 1e6 * (@m.xcore.xmbr_0.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmbr_1.msky130_fd_pr__nfet_01v8[id])
let ibout_ua = 1e6 * (@m.xcore.xmbo_0.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xmbo_1.msky130_fd_pr__nfet_01v8[id])
let i_msu_ua = 1e6 * abs(@m.xcore.xmsu_0.msky130_fd_pr__pfet_01v8[id])
let idd_ua = -1e6 * i(vdd)

* resistors, gains and error gain
let r1_kohm = 1e-3 * vgn_v / in_ua * 1e6
let r2_kohm = 1e-3 * vgp_v / ip_ua * 1e6
let r3_kohm = 1e-3 * vref_v / i_r3_ua * 1e6
let kn = i_mp4_ua * r3_kohm * 1e-3 / vgn_v
let kp = i_mn4_ua * r3_kohm * 1e-3 / vgp_v
let error_gain = kn * vgn_v / vref_v
let ibref_ratio = ibref_ua / i_r3_ua

* start-up leakage into the core nodes
* Each figure is the channel current plus the junction current at the core node, both as
* magnitudes, so it bounds what the released start-up device takes from or adds to it.
let leak_ms1_pa = 1e12 * (abs(@m.xcore.xms1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xms1.msky130_fd_pr__nfet_01v8[ibs]))
* MS2 is four units in parallel.
let leak_ms2_pa = 1e12 * (abs(@m.xcore.xms2_0.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xms2_0.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xcore.xms2_1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xms2_1.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xcore.xms2_2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xms2_2.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xcore.xms2_3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xms2_3.msky130_fd_pr__nfet_01v8[ibd]))
let leak_msb_pa = 1e12 * (abs(@m.xcore.xmsb.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xmsb.msky130_fd_pr__nfet_01v8[ibs]))
let leak_ms1_channel_pa = 1e12 * abs(@m.xcore.xms1.msky130_fd_pr__nfet_01v8[id])
let leak_ms2_channel_pa = 1e12 * (abs(@m.xcore.xms2_0.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xms2_1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xms2_2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xms2_3.msky130_fd_pr__nfet_01v8[id]))
let leak_msb_channel_pa = 1e12 * abs(@m.xcore.xmsb.msky130_fd_pr__nfet_01v8[id])
let leak_ms1_pct = 1e-4 * leak_ms1_pa / i_m4n_ua
let leak_ms2_pct = 1e-4 * leak_ms2_pa / i_m4p_ua
let leak_msb_pct = 1e-4 * leak_msb_pa / i_mb_ua

* g_m/I_D of each M4
let gmid_m4n = @m.xcore.xm4n.msky130_fd_pr__nfet_01v8[gm] / @m.xcore.xm4n.msky130_fd_pr__nfet_01v8[id]
let gmid_m4p = @m.xcore.xm4p.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xcore.xm4p.msky130_fd_pr__pfet_01v8[id])

* power up from zero and sweep the replicas
let level = @vdd[dc]
alter @vdd[pwl] = [ 0 0 10u $&level ]
save v(vdd) v(xcore.vrp) v(vref)
save @m.xrepn.msky130_fd_pr__nfet_01v8[gm] @m.xrepn.msky130_fd_pr__nfet_01v8[id]
save @m.xrepp.msky130_fd_pr__pfet_01v8[gm] @m.xrepp.msky130_fd_pr__pfet_01v8[id]
tran 0.5u 300u uic
let vgp_powerup = v(vdd)[length(v(vdd)) - 1] - v(xcore.vrp)[length(v(vdd)) - 1]
let peak_n = vecmax(@m.xrepn.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xrepn.msky130_fd_pr__nfet_01v8[id]))
let peak_p = vecmax(@m.xrepp.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xrepp.msky130_fd_pr__pfet_01v8[id]))
set sweep = $curplot
setplot $point

* refuse a working point that power-up never reaches
* A DC solution can sit on an unstable point of the PMOS generator.
let vgp_powerup = {$sweep}.vgp_powerup
echo "working point: V_Gp $&vgp_v V, after power-up $&vgp_powerup V, V(SU) - V(VRT) $&startup_drive_v V"
if abs(vgp_v - vgp_powerup) gt 0.02
  echo "error: V_Gp of the working point differs from power-up by more than 20 mV"
  quit 1
end
if startup_drive_v gt -0.05
  echo "error: the start-up is still on at the working point"
  quit 1
end

* inversion levels from g_m/I_D
* In the model of the cited method, g_m/I_D = 2/(n*phi_t*(1 + sqrt(1 + i_f))), and its
* weak-inversion peak is 1/(n*phi_t).
let gmid_peak_m4n = {$sweep}.peak_n
let gmid_peak_m4p = {$sweep}.peak_p
let if_m4n = (2 * gmid_peak_m4n / gmid_m4n - 1)^2 - 1
let if_m4p = (2 * gmid_peak_m4p / gmid_m4p - 1)^2 - 1

* VREF with the channel of MS2 shut
* The units of MS2 sit near V_GS = 0 on D4P. A 0.3 V higher threshold cuts their channel
* leakage by more than two decades at 125 C, and the shift of VREF shows what that leakage costs.
let start = @m.xcore.xms2_0.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xcore.xms2_0.msky130_fd_pr__nfet_01v8[delvto] = start + 0.3
alter @m.xcore.xms2_1.msky130_fd_pr__nfet_01v8[delvto] = start + 0.3
alter @m.xcore.xms2_2.msky130_fd_pr__nfet_01v8[delvto] = start + 0.3
alter @m.xcore.xms2_3.msky130_fd_pr__nfet_01v8[delvto] = start + 0.3
op
let shift = 1e6 * ({$point}.vref_v - v(vref))
set shut = $curplot
setplot $point
alter @m.xcore.xms2_0.msky130_fd_pr__nfet_01v8[delvto] = start
alter @m.xcore.xms2_1.msky130_fd_pr__nfet_01v8[delvto] = start
alter @m.xcore.xms2_2.msky130_fd_pr__nfet_01v8[delvto] = start
alter @m.xcore.xms2_3.msky130_fd_pr__nfet_01v8[delvto] = start
let vref_shift_ms2_uv = {$shut}.shift

* print the figures
foreach name vref_v vgn_v vgp_v su_v startup_drive_v in_ua i_m4n_ua i_m3n_ua ip_ua i_m4p_ua i_m3p_ua i_mp4_ua i_mn4_ua i_r3_ua i_mp5_ua i_mn5_ua i_mb_ua ibref_ua ibout_ua i_msu_ua idd_ua r1_kohm r2_kohm r3_kohm kn kp error_gain ibref_ratio leak_ms1_pa leak_ms2_pa leak_msb_pa leak_ms1_channel_pa leak_ms2_channel_pa leak_msb_channel_pa leak_ms1_pct leak_ms2_pct leak_msb_pct gmid_m4n gmid_m4p gmid_peak_m4n gmid_peak_m4p if_m4n if_m4p vref_shift_ms2_uv
  let value = $name
  echo "$name = $&value"
end
.endc
.end
