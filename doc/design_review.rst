Kaulin design review
====================

The plan was read against the specification by readers who had no part in it. Each
finding below is a failing case worked through the plan, with the fix that the design
carries and the row or test that covers it. Rows are those of
``signoff/kaulin.limits.toml``. Cases 9 to 11 came from a second reading of the plan.
Cases 12 to 16 came from a reading of the plan's sections on the process crossings, the
drawn core and the model, after the first cut of the circuit had been run at the
crossings (``make crossings`` on the schematic of the first cut).
Case 17 came from the run of the planted faults on the drawn core
(``signoff run signoff/kaulin.toml --only faults``). Cases 18 to 22 came from a reading of
the signed-off circuit at power events, with runs of the project's decks on the extracted
core; their rows are the project's own, in ``signoff/kaulin.toml``. Cases 23 to 26 came
from a reading of the power-event design at the edges of its events, with the dip depth and
length, a slow brown-out and code steps swept on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With K_n about 2 K_p at the density of a single-device sweep, code 63 lands at
       0.452 V at ss and 0.555 V at ff. The spread is wider than the 0.45 to 0.55 V
       window, and no nominal centre fits both corners and the typical ±2 % band.
     - high
     - Both M4 run at a higher inversion level, and K_n/K_p is solved for zero slope
       and the smallest ss-to-ff shift together. Full scale at ss_cold and ff_hot,
       drift included, is budgeted inside 0.46 to 0.54 V.
     - taps_range at every corner, function_typ at tt
   * - 2
     - At ff, 125 C the PMOS generator's V_Gp falls to about 0.12 V and its loop
       equation has no nonzero solution above about 115 C, so VREF runs toward
       K_n V_Gn.
     - high
     - Higher inversion keeps V_Gp at 0.25 V or more at ff, 125 C. The operating
       point of each generator there is tabled in the error budget.
     - drift and taps_range at ff_hot, doc/error_budget.md
   * - 3
     - A PMOS pair loaded by an NMOS diode mirror in buf_out leaves saturation below
       about 0.35 V input at ff_hot (code 40), so at code 2 the loop gain drops below
       1 and OUT is off by 2 to 4.6 LSB.
     - high
     - The first stage folds the pair into NMOS current sinks held near one V_DS,sat,
       and the pair's bulk is tied to VDD (both measures, see case 11). The loop gain
       at code 2 is at least 19.
     - function_corners (code 2 at ff_hot), dnl and inl at tt
   * - 4
     - A pfet_01v8 diode (1.10 V), a pass device (0.10 V) and R (0.54 V) in the NMOS
       generator's resistor branch need 1.74 V from a 1.62 V supply at ss_cold.
     - high
     - The resistor branch has no diode. The loop drives the PMOS master gate, and
       every branch keeps 100 mV of headroom at ss_cold.
     - every row at ss_cold, headroom table in doc/error_budget.md
   * - 5
     - Settling measured against the run's own end reads a core that settles before
       a 1 ms ramp ends as negative, and reads a stuck core or OUT stuck at 0 V as
       settled.
     - high
     - settle_us counts from the ramp end and is clipped at 0. A final value outside
       its window, or a start-up device still on, prints the run length. Runs last
       300 µs past the ramp (core) and 600 µs (OUT).
     - core_startup, settle, tests/test_measure.py (wrong level, never settling,
       stuck start-up)
   * - 6
     - A well-damped loop has no overshoot and the ringing measure failed on it.
       Dividing by the first peak turns 23 % into a 39° loop. A wrapped phase reads
       an unstable loop at -190° as 350°.
     - medium
     - ring_pct is the second extremum about the final value over the first, and 0
       when there is none. pm_deg uses the unwrapped phase and prints 0 outside 0 to
       180°.
     - core_ringing, pm_ref, pm_out, tests/test_measure.py (ζ = 0.42 gives 23.3 % and
       45°, ζ = 1.2 gives 0 %, inverted and wrapped loops give 0°)
   * - 7
     - A buf_ref bias copied from a generator current falls at ff_hot below what the
       4.9 µA string draws, so pm_ref drops near 41° or VTOP sags to 0.31 V.
     - medium
     - IBREF copies the summing-branch current VREF/R3, which tracks the string, so
       the second stage carries at least twice the string current at every corner.
     - pm_ref and taps_range at ff_hot
   * - 8
     - The drift budget summed to 206 ppm/C at ff_hot against the 200 ppm/C limit.
     - medium
     - Core 125 ppm/C (60 ppm/C for the stretch row), amplifier offset drift
       10 µV/C each, leakage 0.05 LSB and 0.05 % of branch current, 175 ppm/C in all.
     - drift and drift_stretch at every corner
   * - 9
     - The drift limit applies to the extracted core, but the plan never names the
       core netlist that the drift bench uses. In a configuration of kind models the
       schematic core is simulated, so a core that meets 170 ppm/C on the schematic
       and 210 ppm/C with layout parasitics and junction leakage still passes.
     - high
     - The drift bench must simulate the whole circuit with vref_core replaced by the
       netlist extracted from its layout in the same run, and a missing or stale
       extraction must fail it. The core layout is not built yet, so drift stays on
       the pending list until it is.
     - drift (pending until the extracted core exists)
   * - 10
     - VREF lies outside both generator loops, behind the pole of R3 and its load.
       A generator loop at ζ = 0.25 rings 44 % inside the loop while VREF rises
       monotonically, so a ringing measure taken at VREF prints 0 and passes.
     - medium
     - stab_core steps a small current into each generator and measures ring_pct on
       the resistor node (VRN, VRP) and the mirror gate line (GPN, GNP) of each loop,
       and prints the worst of the four. VREF is not used for this figure.
     - core_ringing. A run with C1 cut to 20 × 20 µm reads 46.8 % on GPN and
       18.3 % at VREF (doc/design_notes.md)
   * - 11
     - Folded NMOS sinks alone leave buf_out's lvt pair with about 0.12 V of V_SG at
       ff, 125 C and code 2, so the pair and its sinks share about 0.14 V and the
       first stage gain collapses below code 19.
     - high
     - buf_out uses both measures: folded NMOS sinks and the pair's bulk at VDD.
       abs(V_SG) of the pair must be at least 0.26 V at ff_hot, code 2, and the tail
       source keeps at least 100 mV at ss_cold, code 63.
     - function_corners at ff_hot. With the bulk at the sources the loop gain at
       code 2, ff_hot falls from 213 to 1.0 (doc/design_notes.md)
   * - 12
     - At the skewed corners the first cut misses taps_range. Full scale reads
       0.4497 V at sf, 1.8 V, 27 C and 0.4462 V at sf, 1.62 V, 125 C, and 0.5572 to
       0.5671 V at every fs crossing. The threshold of the pfet_01v8_lvt in the PMOS
       generator moves by +145 mV at sf and −154 mV at fs, against ∓27 mV for the
       nfet_01v8, and the two terms of VREF then move the same way.
     - high
     - The core is re-centred before it is drawn, with a pfet_01v8 generator device
       at a lower inversion level as the first candidate, in three recorded attempts
       at most and with every CI row still met. If no attempt reaches the window,
       each crossing is listed with its figure.
     - taps_range at every corner, and the crossing runs of ``make crossings``
       (``benches/crossings.toml``, outside CI). The re-centred core, with a
       pfet_01v8 M4P, gives 0.466 to 0.540 V at every crossing on the extracted core
       (``doc/crossings.md``, ``doc/attempts/crossings-1.md``). sf_lv_hot and
       fs_hv_hot are corners of ``signoff/kaulin.toml``, so every CI row runs there.
   * - 13
     - Resistor corners that run against the transistor corners move full scale
       to 0.5317 V at ss, 1.62 V, −40 C with low resistors and to 0.4788 V at ff,
       1.62 V, 125 C with high resistors, about 5 % either way. Each generator runs
       near an inversion level of 20, where V_G moves by about 100 mV for each e-fold
       of the current that the resistors set.
     - medium
     - The re-centred core runs both generators at lower inversion levels, within
       the same three attempts.
     - taps_range at ss_cold_rlow, ff_hot_lv and ff_hot_lv_rhigh in the crossing
       runs (outside CI): 0.537 V at ss_cold_rlow and 0.466 V at ff_hot_lv_rhigh on
       the re-centred, extracted core (``doc/crossings.md``).
   * - 14
     - A fault typed into ``xschem/vref_core.sch`` is never simulated once the core
       is drawn, because every bench then uses the netlist extracted from the
       layout. A mirror-ratio slip in the schematic alone leaves VREF and the model
       unchanged, or only breaks the layout match, which is no catch. A slip of one
       core mirror unit also moves the model's sigma by less than a tenth, and the
       function rows would catch it before the model does.
     - high
     - The model's planted fault is an input pair of buf_ref typed ten times too
       small, in a block that stays a schematic, aimed at spec:model_spread. Its
       catch is run once before it is listed.
     - the [[fault]] ``tests/faults/bref_pair_small.patch`` on spec:model_spread,
       caught in ``signoff run signoff/kaulin.toml`` with vfs_sigma_rel at 1.994 %
       against 0.420 % without it (``doc/model.md``).
   * - 15
     - The goal model_sigma_error compares the model's sigma with that of 40
       mismatch samples within 25 %. A 40-sample sigma lies between 0.81 and 1.18 of
       the true sigma in 90 % of draws (chi-square with 39 degrees of freedom), so
       an exact model fails about 4 % of draws and one 10 % high about 16 %. The
       draw changes whenever the core is re-centred or drawn.
     - medium
     - The model's bias is measured once against a 300-sample mismatch run, from a
       make target whose result is recorded. Systematic terms are removed until the
       bias is a few per cent, and the model is never tuned to the 40-sample draw.
     - model_sigma_error (0.061 at tt) and the 300-sample run of ``make
       spread-long`` (``doc/spread_long.md``), 0.402 %, which the model's 0.420 %
       lies 4.5 % above (``doc/model.md``).
   * - 16
     - The core mirrors have odd unit counts (MP1 5, MP2 1, MP5 3, MN4 3), which
       cannot all share the centre of one row pair. The single MP2 unit, whose
       mismatch reaches VREF with an error gain of −1.18 V/V, ends 0.6 of a row pitch
       off the centroid of MP1, so a process gradient becomes a mirror-ratio error.
     - medium
     - Each mirror unit is split into two half-width units in the schematic before
       the core is drawn, so that every count is even at the same area and sigma.
     - lvs of ``signoff/vref_core.toml``, ``doc/vref_core_layout.png``, and the
       planted fault ``tests/faults/core_centroid_unit.patch`` (an MP2 unit wired
       as MP1), which lvs catches.
   * - 17
     - The plan's planted fault for the output buffer, a short of the nulling
       resistor RZ, is not caught by pm_out. Without RZ the right-half-plane zero of
       CC lies near 5 MHz, well above the 376 kHz unity-gain frequency, so the margin
       falls only from 68.3° to 55.3° at ff_hot and stays above 55° at every corner
       of the sign-off.
     - medium
     - buf_out keeps its margin and is not weakened to catch the short, which stays
       listed as not caught. A second slip in the same compensation, CC typed with
       L = 4.2 for 42 µm, stands beside it as the circuit fault on pm_out.
     - ``tests/faults/bout_cc_small.patch``, caught by pm_out at all five corners
       (0 to 6.1° at three, and the working point refused at sf_lv_hot and fs_hv_hot),
       which signoff reports as an error of the row and so as not caught, listed in
       signoff/pending as a tool item;
       ``tests/faults/bout_nulling_short.patch``, listed in signoff/pending against
       pm_out, and caught by pm_out_30pf (38.2 to 43.2° at four corners of five,
       46.2° at ss_cold).
   * - 18
     - Power-up at low codes. On a 10 µs ramp OUT at code 2 (16 mV) rose to 426 mV at
       tt and 490 mV at ss_cold before it settled, at code 32 to 428 mV against
       256 mV, and a 1 ms ramp still gave 353 mV. buf_out's class-A output source
       lifted OUT while its input was at 0 V, and the overshoot row, taken at code 63
       only, read 0.0 %.
     - high
     - The core drives HOLD from early in the ramp until both generators are in range
       and VREF has settled. While HOLD is high, buf_out lifts X1 so that MN6 sinks
       its output source, and MHO holds OUT at VSS. After the release OUT rises once,
       as the follower's pull fades over about 60 µs. CHU lifts HOLD with the supply,
       so that OUT is held on a slow ramp at −40 C too.
     - powerup_peak and powerup_settle at codes 2, 32 and 63 on 10 µs and 1 ms ramps,
       every corner: at most 6.3 mV above the final value, settled within
       145 µs.
   * - 19
     - Recovery from a supply dip. VDD to 1.0 V for 20 µs and back in 10 µs lifted OUT
       49 mV (tt) and 89 mV (ss_cold) above its value at code 63. C1 restores V_Gn
       within 3 µs while C2 restores V_Gp over about 40 µs, and the start-up released
       anyway, since MSD2 sensed GNP, which never falls.
     - high
     - PRDY compares a replica of M4P at V_Gp with a GNP copy, and NRDY the NMOS
       generator with a GPN copy. The start-up lets go only when VRN carries current
       and both are in range, MSK stops the NMOS kick once NRDY rises, and HOLD keeps
       OUT at VSS while either generator is out of range and for about
       21 µs after both are back.
     - dip_peak and dip_recover at codes 2 and 63, every corner: at most 0.67 mV
       above the level before the dip, back within 115 µs. The planted
       ``tests/faults/release_blind_vgp.patch`` (PRDY and the release on GNP again)
       is aimed at dip_peak but not caught. With it dip_peak reads at most 0.34 mV,
       because NRDY falls in the dip too and HOLD outlasts the slow return of V_Gp.
       It is listed in signoff/pending.
   * - 20
     - Supply rejection above 100 kHz. The worst PSRR from 10 Hz to 10 MHz was 26.4 dB
       (tt) and 25.5 dB (ff_hot), and a 0.36 V step of VDD in 1 µs moved OUT by up to
       14.6 mV. buf_ref's input pair, bulk at VDD, coupled its tail into VREF, and
       the tree's gate drive and buf_out's pair bulk carried VDD to VSEL.
     - high
     - buf_ref takes VREF through a 0.6 MΩ RC with 3.1 pF of MIM, and the input pairs of both amplifiers
       sit in wells filtered from VDD (2 MΩ and 20 pF in buf_ref, 1 MΩ and 3.4 pF in
       buf_out). The decoder runs from VDD through 0.4 MΩ with 12.5 pF.
     - psrr_worst and line_step at every corner: at least 34.1 dB, at most
       5.2 mV, with buf_out's input filter of case 25 in place.
   * - 21
     - Full scale under mismatch at the skewed corners. At fs_hv_hot mean + 3σ of 100
       samples reaches 0.557 V, above the 0.55 V window, and at sf_lv_hot mean − 3σ lies
       near 0.451 V. The 40-sample spread row has a margin of about one standard error
       of its sigma, so a netlist change that redraws the samples can cross it.
     - high
     - Every mirror unit became a long stack in strong inversion (three pfet_01v8
       10/20 on GPN, two nfet_01v8 1/20 on GNP), with a series resistor on each loop
       capacitor to keep both loops damped and a headroom sense that holds OUT while
       the longer units starve on a slow supply. The core's share fell from 1.10 % to
       0.29 % of VREF (``make core-budget``, doc/error_budget.md).
     - fullscale_sigma (project, 0.5 %) and fullscale_spread: 0.372 % on 40 samples in
       ``signoff run signoff/kaulin.toml``. ``make spread-long``: 0.402 % on 300
       samples. ``make spread-corners``: mean ± 3σ of 100 samples spans 0.4608 to
       0.4725 V at sf_lv_hot and 0.5341 to 0.5460 V at fs_hv_hot, inside the window at
       all four corners (doc/spread_corners.md).
   * - 22
     - Load on OUT. Phase margin into 30 pF falls below 50° at ff_hot and to about 28°
       into 100 pF, and no load range is stated.
     - medium
     - The datasheet states a load range of 5 to 30 pF, where buf_out keeps at least
       48.5° at tt, ss_cold and ff_hot (``make load-range``, doc/load_range.md), and
       gives the margin from 5 to 100 pF.
     - pm_out_30pf at every corner: at least 48.8° (ff_hot) in
       ``signoff run signoff/kaulin.toml``. The nulling short of buf_out planted against
       it is caught at four corners.
   * - 23
     - Partial supply dips. A dip deep enough to starve the core but not deep enough to
       trip the hold left OUT far above its set-point when VDD returned. 100 µs dips at
       code 63 gave +34.0 mV at tt (1.400 V), +24.9 mV at ff_hot (1.300 V), +33.8 mV at
       sf_lv_hot (1.300 V) and +32.4 mV at fs_hv_hot (1.250 V), and 20 µs dips up to
       +40.8 mV at ff_hot (1.275 V). In the dip the PMOS mirror leaves M3N too little
       V_DS, the NMOS loop winds D4N up on C1, and on the return VRN overshoots. The
       headroom sense RD tripped only after 100 to 140 mV of windup.
     - high
     - The saturation sense MTS (gate D4N, source GPN, a few nA below M3N's density)
       holds OUT from the onset of the windup, with 39 to 73 mV of hysteresis in the
       supply, and the bound MBD, gated by RD and SAT together, stops D4N some 50 to
       90 mV above its working point while OUT is held. The hold trips at 1.35 to
       1.54 V and releases at 1.42 to 1.58 V by corner (hold_threshold bench).
     - dip_depth_peak and dip_depth_recover (100 µs) and the 20 µs pair, 1.000 to
       1.600 V in 25 mV steps, and brownout_peak and brownout_recover, every corner:
       at most 6.11 mV above the level before the dip (fs_hv_hot, 1.375 V, 100 µs) and 4.22 mV for 20 µs, back within 96.5 µs; brown-outs at most 2.06 mV. The planted ``tests/faults/core_d4n_unbound.patch`` (MBD left out)
       is aimed at dip_depth_peak and not caught (at most 6.13 mV,
       as with the bound), and is listed in signoff/pending.
   * - 24
     - The stability benches accepted a broken working point. With buf_out's Miller
       capacitor ten times too small, every DC solver failed at ff_hot, the transient
       fallback landed on an oscillating buffer with a loop gain of 1.14 at 1 Hz, and
       pm_out read 151.7°.
     - high
     - The phase-margin measure refuses a loop gain below 60 dB at 1 Hz and a second
       unity crossing (both read from a double injection), and stab_out and stab_ref
       record OUT − VSEL (VTOP − VREF) and HOLD at their working point and refuse a
       buffer more than 1 mV off its input or a HOLD above 0.1 V. buf_ref's loop gain
       was 55 dB at fs_lv_hot, so its second stage was widened (MN6 20/2, mirror load
       6/16): at least 64 dB at all sixteen corners.
     - pm_out and pm_ref with the guards; tests of ``scripts/measure.py`` with a loop
       gain of 1.14, two crossings and an op.dat without the new columns, each of which
       must fail; the planted Miller fault fails pm_out at all five corners (see case 17).
   * - 25
     - Set-point steps overshot. After power-up, the code steps 2 → 63 and 32 → 63
       overshot the new set-point by 12.8 and 7.0 mV at tt and 41.2 and 22.8 mV at
       ff_hot.
     - medium
     - A low-pass of about 1.6 µs (0.1 MΩ, 15 pF of MIM) between the tree and buf_out's
       input pair keeps buf_out out of slew on a step.
     - code_step_overshoot and code_step_settle, every corner: at most 0.01 mV above the new set-point, settled within 17.0 µs (63 → 2 at fs_hv_hot).
   * - 26
     - After each hold release OUT rises from VSS to its set-point in a few µs, and the
       datasheet did not say how fast.
     - medium
     - The datasheet gives the largest slope of OUT after a release, from the dip and
       power-up benches, which print it as release_slope_v_us. The ramp is left as it
       is, because a regulator sees a rising set-point, never one above its value.
     - release_slope_v_us of the dip and powerup benches: at most 0.15 V/µs at the
       five corners in ``signoff run signoff/kaulin.toml``.
   * - 27
     - Power-up never completed at 1.98 V, −40 C, high passives: the supply-tripled
       PMOS kick cycled with the PMOS generator.
     - high
     - MS2 is a degenerated mirror; its kick grows 1.6-fold.
     - settle_hv_cold, 20 ns steps.
   * - 28
     - Documents claimed 10 pF figures for any load, every row met at every crossing,
       and a stale code 0 figure.
     - medium
     - Claims name 10 pF; crossings are rerun.
     - doc/crossings.md.
