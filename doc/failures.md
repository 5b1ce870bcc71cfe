# Design failures met on the way

Each: symptom, cause, fix, and the run that showed it. Runs named `signoff sim ... BENCH --corner C`
are `signoff sim signoff/kowgain.toml BENCH --corner C` from the project root; scratch decks
lived in build/work/ (not committed). All on the schematic.

## F1 Gain stage A0 only 73 dB with OUT at VOS
- Symptom: 73 dB of open-loop gain at OUT = 0.5 V at tt, too little margin for review R7's
  70 dB at every corner (scratch DC sweep of G at OUT = VOS, build/work/gainstage/a0.sp).
- Cause: at the bottom of the swing the NMOS input and cascode are squeezed (input Vds 0.22 V,
  gm1 ro1 about 53) and the 1 um cascode had gm/gds of only about 68.
- Fix: NMOS cascode M2 to 148u/2u, its bias replicas to 37u/2u: 78.0 dB at tt and at least
  75.5 dB at every corner (`signoff sim ... stab_gs` at tt, ss_cold, ss_hot, ff_hot: a0_db).

## F2 stab_gs gain-mode operating point unsolved at ff_hot and ss_cold
- Symptom: vout_g1_v = 0.0148 at ff_hot; gmin and source stepping failed; the UGF measures
  found nothing (`signoff sim ... stab_gs --corner ff_hot`, likewise ss_cold).
- Cause: the bench's DC path for the gain stage's input node G was 1 Tohm, weaker than the off
  AZ switch's leakage when hot.
- Fix: a 100 Gohm bench path, the AC sweep from 100 Hz (its corner is 0.4 Hz): all four corners
  solve.

## F3 Comparator decisions at random in scratch runs
- Symptom: at -10 mV input the comparator decided high on many strobes (scratch
  build/work/comparator/v_1.sp, v_2.sp).
- Cause: ngspice's default trapezoidal integration with a 1 ns step rings in the StrongARM latch;
  not the circuit (a 0.2 ns step decided correctly).
- Fix: the project's `method=gear reltol=1e-4` (signoff/kowgain.toml [spice]) in every deck.

## F4 Comparator offset +2.06 mV with no mismatch
- Symptom: a systematic offset that depended on the last decision (scratch v_nom2.sp, v_nom3.sp).
- Cause: the NAND SR latch hung straight on the StrongARM outputs; its gate load depended on its
  state.
- Fix: an equal buffer inverter on each latch output, then a NOR SR latch: offset -0.04 mV,
  hysteresis under 0.1 mV (scratch v_nom.sp).

## F5 cmpin ratio excess 0.171 % instead of 0.160 %
- Symptom: first scratch run of cmpin with the comparator (ci_tt.sp), CL = 4 units.
- Cause: the node parasitics were smaller than estimated, so CT was smaller.
- Fix: CL = 5 units: 0.1596 %.

## F6 Bus amplifier: memory through the auto-zero after the output switch was added
- Symptom: after a full-scale column the next one read 228 mV off; INM ended the auto-zero at
  1.2835 V against 1.200 V (scratch build/work/ctia/tran_fix_0_d57.sp at tt).
- Cause: with the output switch open (design review S1) the auto-zero switch
  shorted the amplifier's output, still near 0.59 V from the last column, onto INM; recovery is
  slew- and ringing-limited beyond 50 ns.
- Fix: an early phase of about 20 ns inside the cell at the start of BAZ (output switch still
  closed, VOUT reset pulls VOUT and the amplifier output to VREF, the Miller node is shorted to
  the mirror), then the auto-zero proper; wider reset and output switches (30u), a 12u BUS reset
  switch. Residual: 2.4 mV column-to-column memory at tt (scratch tran_B.sp / tran_C.sp): still
  open, listed in doc/design_review.rst (R8).

## F7 Whole-chain operating point failed
- Symptom: `signoff sim ... chain --corner tt`: "singular matrix: check node xdut.xdiv.n11",
  gmin and source stepping failed, no transient.
- Cause: outside calibration CRST was low, so the comparator's input nodes in cmpin sat only on
  coupling capacitors: no DC path (found by removing blocks one at a time in a scratch copy).
- Fix: the logic holds crst_l high whenever no trial runs (reset, hold, done); the benches tie
  CRST_L high at rest. The chain then solves: function_tt 8.5 % before the CO retune (F8).

## F8 Conversion gain 8.5 % high
- Symptom: `signoff sim ... chain --corner tt`: conv_g1 0.814 against 0.75 (gain stage exact at
  0.9998 and 4.997).
- Cause: CO of 1.90 pF; CS x dS/dOUT / 0.75 with the measured dS/dOUT of 0.741 needs about 2 pF.
- Fix: CO 2.06 pF (chain: 1.23 %), then 2.00 pF from the inl bench's endpoint slope (0.7276 ->
  0.7497 V/V; `signoff sim ... inl --corner tt`).

## F9 The calibration logic never saw its reset in the cal bench
- Symptom: done high and trim 0 or 31 from t = 0, CAL never high (scratch copy of the cal run,
  build/work/cal/cal_dbg.sp, at tt).
- Cause: the bench started the logic clock after RSTL_N rose; in simulation the RTL's
  asynchronous reset acts on a clock edge or on reset's falling edge, and RSTL_N was low from
  t = 0 with neither.
- Fix: the clock runs from the start of the supply ramp, as on a part.

## F10 The d_cosim shim refused a step back ("time reversal")
- Symptom: "Error: time reversal (2.2249999e-05->2.224622809e-05) in Icarus Shim VPI!" in
  `signoff sim ... cal --corner tt` with the logic clock made by a digital d_osc.
- Cause: with digital clock events scheduled on their own, the analog solver rejected a step
  across a clock edge and went back in time, which the Icarus shim cannot follow.
- Fix: the clock is an analog source (100 ohm, 5 ns edges) into the logic's input bridge, so
  each logic event falls on an accepted analog time point.

## F11 Calibration rounded the wrong way (review R6 as planned)
- Symptom: `signoff sim ... cal --corner tt`: trim 15 and gain5 5.0128 (+0.26 %), while
  mid-code 16 gave 4.9971 (-0.06 %).
- Cause: the search keeps a trial bit while the gain is above the threshold, so it ends on the
  largest code above it, 0 to 1 LSB high; the plan's reference half an LSB HIGH moved the
  threshold up, biasing the result to 0.5 to 1.5 LSB high.
- Fix: the half-LSB capacitor moved to cmpin's reference node: the threshold sits half an LSB
  below 5.00 and the search rounds: trim 16, gain5 4.9972 (same run after the change).

## F12 Noise deck without an operating point
- Symptom: `signoff sim ... noise --corner tt`: transient op failed, every .noise aborted.
- Cause: with CLAMP open and SAMPLE closed, X and S (and every idle column's) sit only on
  capacitors.
- Fix: CLAMP closed for the operating point; the front end's noise is read at the follower
  output SFO, which the clamp's release samples.

## F13 Settling "missed" at ff_hot: the pixel's hot leakage
- Symptom: `signoff sim ... settle --corner ff_hot`: t_settle_us 2.81 (limit 2); S settled by
  3.5 us and then drooped linearly, 3.1 mV/us, until SAMPLE.
- Cause: the pixel's leakage at 85 C on the fast corner (about 15 pA on PD) moves the column
  about 0.8 mV/us; through gain 5 and the CDS that drifts S through the 0.1 % band around its
  6 us value. Not settling of the chain.
- Fix: the settle bench steps the column from a bench source through 10 kohm (the pixel
  follower's output impedance) against the column load; the pixel stays in chain, inl, offset
  and supply. Same run after the change: 0.50 us.

## F14 Start-up bench stopped at its first step at ss_hot and ff_hot
- Symptom: `signoff sim ... startup --corner ss_hot` (and ff_hot): "Timestep too small;
  time = 1e-10 ... trouble with node vdda" (scratch build/work/su/e.sp).
- Cause: the second start forced the amplifiers' outputs to 3.6 V by .ic while VDDA was still
  0 V: the junctions to VDDA forward-biased, a state no part can be in.
- Fix: the second start holds the phases low until 3 us, so both amplifiers first run open-loop
  to a rail and then recover in their auto-zero loops.

## F15 Operating point lost on one mismatch sample
- Symptom: `signoff sim ... offset --corner tt` (20 samples): sample 15 failed, "singular
  matrix: check node xdut.xdiv.n12", gmin and source stepping failed.
- Cause: the divider's two end dummies were simulated as rppd devices with both ends and body on
  VSS; the kit's r3_cmc model went singular for that draw (scratch build/work/s15: the same
  deck without them solves).
- Fix: the dummies stay in the layout only (they carry no current; LVS drops shorted dummies).

## F16 Transient decks ten times slower at -20 C
- Symptom: `signoff sim ... inl --corner ss_cold` ran past its 20-minute time-out (9 rows; 15 s a
  row at tt); the chain took 8.6 minutes at ss_cold against about 70 s at tt.
- Cause: not the devices (100 of each kit device ran as fast at -20 C as at 27 C in scratch
  decks, build/work/cold) but the default sparse solver: with the same number of time
  points and iterations, each iteration of the whole chain cost about 60 ms at -20 C against
  2.3 ms at 27 C (scratch build/work/sc/sc1.sp), its pivot order filling in.
- Fix: `.option klu` in the transient decks (row.inc, cal, startup): the same cold deck in 6.6 s
  instead of 39 s, the chain at tt in 47 s instead of 71 s with the same figures (2.54 % against
  2.53 %). The noise deck keeps the default solver, since KLU breaks .noise.

## F17 Operating point lost on 2 of 80 offset samples
- Symptom: the whole CI run (`make test` in a clean clone): offset_dark, "2 of 80 runs gave no
  value" (tt sample 20, ss_cold sample 16): "singular matrix: check node xdut.xdiv.n1" and at a
  gain-stage trim switch's inner node; gmin and source stepping failed, then the transient
  fallback. signoff also noted settle and offset operating points that converged only by the
  transient fallback.
- Cause: the whole column's DC operating point at t = 0, with every phase and supply already up,
  is hard for ngspice on some mismatch draws (F15 removed one cause, not all).
- Fix: every source of the readout row (benches/row.inc, and the settle bench's column source)
  ramps up from 0 in its first 0.5 us, so the operating point at t = 0 is all zero and the
  transient brings the circuit up, as in a part; the IP is ready within about 1 us (startup),
  inside the 2 us pixel reset. The supply bench's mean starts at 1 us.

## F18 The noise estimate subtracted totals and typed in kT/C
- Symptom: the noise bench summed 375 uV at gain 1 at tt but 429 uV at ss_hot; the voltage held
  on CA read 85 uV across CA from .noise against the kT/CA of 32 uV that the sum used; at gain 5
  the OUT total (66 uV) lay below the COL total (90 uV), so the gain stage's and the follower's
  terms were abs() of negative differences.
- Cause: block terms were differences of totals at different nodes and bandwidths; CA's and
  CO's terms were ideal kT/C with typed-in capacitances.
- Fix: benches/noise.sp runs one .noise at each sampling phase (clamp release, SAMPLE, the end of
  the bus amplifier's auto-zero, transfer) and kowgain.measure groups ngspice's per-device
  contributions by block; CO's reset term is kT(CO + C_bus)/CO^2 with C_bus from the measured
  noise gain; a missing block, a NaN or a negative C_bus fails the run.
- Run: `signoff sim signoff/kowgain.toml noise --corner tt|ss_cold|ss_hot|ff_hot` on the first
  cut's schematic: gain 1 417 / 368 / 414 / 478 uV (estimate).

## F19 The bias block, the largest front-end noise term
- Symptom: with the corrected estimate the bias block gave 152 uV of the gain-1 noise at tt
  (167 uV at ff_hot), more than the gain stage (75 uV) and the follower (65 uV).
- Cause: VBN's 50 kohm filter had only the mirror gates (under 1 pF) behind it, a corner near
  5 MHz, and VBPS had no filter: the resistor's and the diodes' noise reached COL through the
  column sink and the follower's current source.
- First fix, failed: 10 pF MIM on VBN and a 50 kohm / 10 pF filter on VBPS. The bias term fell
  to 64 uV, but at power-up IBIAS alone (10 uA) charges the 10 pF and the 50 kohm tail was slow:
  VBN 20 mV and VBPS 0.1 V short at 3 us, VOS at 78 mV; the chain read 33 % (gain 1) and 42 %
  (gain 5) off and the dark offset 250 mV at tt (`signoff sim ... chain|offset --corner tt`;
  scratch build/bias-settle).
- Second fix: the same 10 pF on each, behind 5 kohm (the noise on VBN is about kT/C of what
  holds it, whatever the resistor), and 5 pF on IBGS and IBCT: bias term 64 uV at gain 1 (tt),
  68 uV at ff_hot; chain 3.00 % and startup 3.34 us at tt. It failed at the crossing ss, 3.6 V,
  -20 C (F34).
- Fix: 2 pF on VBN and VBPS behind 5 kohm, 1 pF on IBGS and IBCT: bias term 93 uV at tt, 105 uV
  at ff_hot; the start-up holds at every corner run (F34).
- Run: `signoff sim signoff/kowgain.toml noise|chain|offset|startup --corner tt|ff_hot`
  (extracted gain stage; run folders build/corners/noise8_*, noise9_*).

## F20 stab_gs without an operating point on the extracted gain stage at ss_cold
- Symptom: `signoff run signoff/gainstage.toml` at ss_cold, gain-1 and gain-5 modes: gmin and
  source stepping failed, OUT at 0.02 V, no unity-gain crossing; auto-zero mode and the other
  corners solved.
- Cause: G carries 135 cap_cmim units (each with the kit's 55 mohm series resistor) on a
  100 Gohm bench DC path; with the default gmin of 1e-12 the operating point failed (the nine
  capacitors of the first schematic solved).
- Fix: `gmin=1e-15` in the [spice] options of both configurations.
- Run: `signoff run signoff/gainstage.toml` (ss_cold), then `signoff sim signoff/kowgain.toml
  stab_gs --corner ss_cold`: pm 107.3 deg.

## F21 The noise bench's gain-1 operating point on the drawn gain stage
- Symptom: `signoff sim signoff/kowgain.toml noise --corner tt` with the extracted gain stage
  (and with its drawn-unit schematic) ran for over 10 minutes: the gain-1 gain-mode operating
  point failed gmin and source stepping, then the transient op failed ("timestep too small").
- Cause: the same 135 units on G, on the bench's 100 Gohm DC path of G.
- Fix: that bench path (RFXG) is 10 Gohm: every operating point solves, the run takes 87 s at tt;
  its corner with G's 5 pF is about 3 Hz (scratch op-only copies of the deck,
  build/noise-op-check).

## F22 Trim bits over-weighted by the G plate
- Symptom: the extraction gave G to TF3 3.1 fF on 17.3 fF (+18 %) against about 2.4 % on the main
  units, so bits 0 to 3 summed to more than bit 4.
- Cause: the TopMetal1 sheet of G covered the trim units' Metal5 margins.
- Fix: TopMetal1 only in a 1.64 um strip over the trim units, joined to the sheet by a bridge:
  TF3 1.63 fF. Bits 0-3 still sum 0.65 fF (0.3 u, about 0.1 % of the gain-5 value) above bit 4
  (open, doc/design_review.rst).
- Run: `signoff extract signoff/gainstage.toml gainstage`.

## F23 Switch gates coupling onto G
- Symptom: AZ to G 3.27 fF and OUTF to G 3.10 fF in the extraction, about 11 fC of kick on G at
  each AZ edge.
- Cause: narrow devices sat at the left of a 43 um wide device column, so their gate and drain
  wires ran beside G's track to the channel.
- Fix: the rows are flush with the channel: AZ to G 0.34 fF, OUTF to G 0.87 fF.
- Run: `signoff extract signoff/gainstage.toml gainstage`.

## F24 Column memory 7.9 mV with a 50 ns bus reset
- Symptom: a dark column after an over-range neighbour read 7.9 mV off a dark column after a
  dark one at tt (scratch copy of the chain bench, build/busamp); 16.9 mV at ss_hot in the first
  cut's review.
- Cause: the auto-zero was 30 ns after the 20 ns early phase: the over-range column's slot-mate
  dragged the output back through VREF's 100 ohm (VREF knocked down about 90 mV) and the loop was
  still ringing when the auto-zero switch opened; CA stored the error.
- Fix: the bus slot starts with 110 ns of reset (BAZ; BRST the first 100 ns), the transfer takes
  the next 80 ns (COLSEL 115-195 ns); the amplifier's tail 240 uA, Cc 4.8 pF; the VOUT reset
  opens after the auto-zero switch (F28). An 80 ns reset still gave 12 mV at ss_hot.
- Run: `signoff sim signoff/kowgain.toml chain --corner C`: memory_mv 0.34 tt, 0.28 ss_cold,
  0.47 ss_hot, 0.44 ff_hot on the bus amplifier's branch (schematic gain stage); 0.19 ss_hot and
  0.35 ff_hot with the extracted gain stage and the filtered bias.

## F25 A longer early phase made the memory worse
- Symptom: memory 3.55 mV at ss_hot with twice the early phase (Cd doubled).
- Cause: the auto-zero proper, not the early phase, sets the residual; the longer early phase
  took its time away.
- Fix: none kept (Cd as drawn). Run: scratch build/busamp/mem.py at ss_hot.

## F26 An RC on the second stage's bias made the memory worse
- Symptom: memory 3.45 mV at ss_cold with XM7's gate isolated from IBCT by an RC.
- Cause: the second stage's current then lags the output's large move in the early phase.
- Fix: none kept. Run: scratch build/busamp/mem.py at ss_cold.

## F27 A smaller nulling resistor cost phase margin
- Symptom: pm_ctia 55 deg at ff_hot with Rz 0.9 kohm.
- Fix: Rz 1.3 kohm (pm_ctia 67.0 deg in auto-zero at ff_hot). Run: `signoff sim ... stab_ctia
  --corner ff_hot`.

## F28 The VOUT reset released with BAZ doubled the bus part of the dark offset
- Symptom: the offset bench's bus part (bus_part_mv) had a sigma of 0.48 mV at ff_hot over 20
  samples, 0.23 mV with the fix.
- Cause: releasing the VOUT reset and the auto-zero switch on the same phase left their order to
  gate delays; the reset's channel charge then reached CA on some samples.
- Fix: the VOUT reset's gate rsto_h = BAZ or az_h opens just after the auto-zero switch.
- Run: `signoff sim signoff/kowgain.toml offset --corner ff_hot --samples 20`.

## F29 stab_ctia lost its operating point with a slew copy
- Symptom: at ss_cold and tt the deck's operating point failed (gmin and source stepping, a
  silent transient op, the output on VDDA) once a third, transient copy was added.
- Fix: the slew copy's supply and sources ramp from 0 over 200 ns, so the operating point sees it
  off. Run: `signoff sim ... stab_ctia --corner ss_cold`.

## F30 The slew read in the auto-zero loop, not in the transfer
- Symptom: slew 48 to 62 V/us in the auto-zero loop at beta 1 (0.8 V step; a 0.5 V step read
  40.5 V/us at tt, linear settling inside the 20-80 % window); with an extra Miller capacitor
  switched in for the auto-zero (F31) the same measurement read 28.8 V/us at ff_hot, a figure of
  a configuration that no transfer uses.
- Fix: the slew copy runs in the transfer configuration (CO, the bus and the output switch on
  the output) with a 0.3 V step on VREF: 21.3 V/us (ss_hot) to 28.5 V/us (ff_hot), under the
  architecture's 40 V/us line (doc/design_review.rst B4); the transfer still completes in its
  80 ns (memory and function rows met).
- Run: `signoff sim signoff/kowgain.toml stab_ctia --corner C`.

## F31 A second Miller capacitor for the auto-zero: less noise, more memory
- Symptom: the noise bench's gain-1 estimate was 360 uV at ff_hot (the voltage held on CA 260 uV
  of it, referred). With a 4.8 pF Cc2 switched in parallel with Cc during the auto-zero and a
  1 kohm resistor in the auto-zero path (a 40 MHz pole with CA against the second stage's
  wideband noise) the estimate fell to 323 uV at ff_hot (278 tt, 244 ss_cold, 286 ss_hot), but
  the memory rose to 1.70 mV at ss_hot with Cc2 closed in the auto-zero only, and to 4.37 mV with
  Cc2 closed through the whole reset. The resistor alone, without Cc2, left the auto-zero loop
  52.9 deg of phase margin at ff_hot.
- Cause: Cc2 halves the auto-zero loop's bandwidth, and on reconnection it carries a charge that
  depends on the last column; the resistor's pole sits too close to the crossing without Cc2.
- Fix: neither kept; the gain-1 target stays open (signoff/pending noise_g1_320uv).
- Run: `signoff sim signoff/kowgain.toml noise|chain|stab_ctia --corner C` (scratch run folders
  build/corners/noise3_*, noise5_*, chain5_*, chain6_*).

## F32 CA's bottom plate on INM raised the noise
- Symptom: with CA's bottom plate (and its 0.41 pF parasitic) on INM instead of BUS, the
  measured noise gain rose from 2.64 to 2.91 at ff_hot and the gain-1 estimate from 334 to
  338 uV (with F31's trial circuit).
- Cause: the held voltage on CA reaches VOUT multiplied by (1 + C_INM/CA) x NG; the parasitic
  costs more on INM than in NG on BUS.
- Fix: not kept. Run: `signoff sim signoff/kowgain.toml noise --corner ff_hot`.

## F33 A longer pixel reset device made the dark drift worse
- Symptom: offset_dark sigma 0.75 mV at ff_hot over 20 samples; the column drifts 2.8 to 6.5 mV
  (sigma 0.88 mV) between the clamp and SAMPLE in a dark row, and that drift is most of the
  sigma (the bus amplifier's part 0.21 mV). With the pixel's reset PMOS at L 1.2 um instead of
  0.4 um the drift grew to 12.4 to 17.3 mV (sigma 1.19) and the offset sigma to 0.96 mV.
- Cause: not found in this step; the drift is the photodiode node's after the reset opens at
  85 C (the bench's photodiode is a capacitor, so it is the pixel transistors' own leakage).
- Fix: none kept (the pixel stays at L 0.4 um); signoff/pending offset_sigma_0p5mv.
- Run: `signoff sim signoff/kowgain.toml offset --corner ff_hot --samples 20` in a scratch copy
  of the project (/tmp/pixel-reset-length).

## F34 The filtered bias too slow for the first row at ss, 3.6 V, -20 C
- Symptom: `make crossings`, chain at ss_cold_3v6: function 10.4 % (gain 5), offset_dark sigma
  1.40 mV and a dark offset of 33 to 39 mV; the gain stage's output started at 0.05 V (gain 1)
  instead of VOS.
- Cause: with 10 pF on VBN and VBPS, charged or discharged by IBIAS's 10 uA alone, VBPS was still
  0.1 V from its final value and VOS at -0.08 V when the row's auto-zero ended at 2.2 us after
  the supply ramp (scratch copy of that run, build/vos-settle).
- Fix: 2 pF on VBN and VBPS, 1 pF on IBGS and IBCT: VOS, VBPS and VBN settled by 1.5 us in the
  same scratch run, OUT starting at 0.58 V. The gain-1 noise estimate rose back to 319 uV at tt
  and 372 uV at ff_hot (F19).
- Run: `signoff sim signoff/crossings/kowgain_crossings.toml chain --corner ss_cold_3v6`, then
  the scratch copy.

## F35 The reset test read unknowns that the reset had already cleared
- Symptom: the first run of tb/kowgain_cal_reset_tb.sv printed reset_unknowns = 15 (trim_l
  unknown at 0 ns).
- Cause: the test sampled the outputs in the same time step as the reset's register update,
  before it.
- Fix: each sample is taken 1 ps after the change that it follows; the next run gave 0.
- Run: `signoff sim signoff/kowgain.toml logic`.

## F36 The flow timed the logic on an older Liberty
- Symptom: the flow's first timing used the ORFS platform's copy of the standard-cell Liberty,
  revision 0.1.3, whose tables differ from the kit's 0.1.4.
- Cause: the platform's defaults point at its own copies.
- Fix: flow/config.mk gives synthesis and timing the kit's Liberty
  ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) at slow and fast.
- Run: `signoff sim signoff/kowgain.toml flow`.

## F37 One RC model at both timing corners
- Symptom: the flow's first runs extracted the routed logic with the platform's single RC
  model, at the slow corner and the fast alike.
- Cause: the platform's default; hold at the fast corner wants the smallest RC.
- Fix: flow/report.tcl times the slow corner with the kit's OpenRCX maximum rules and the fast
  one with the minimum rules. hold slack 0.088 ns at fast, setup slack 297 ns at slow.
- Run: `signoff sim signoff/kowgain.toml flow`.

## F38 The trim fitted as a straight line
- Symptom: model.gain_agree_pct 0.17 % at ff_hot against about 0.03 % at tt and ss_hot.
- Cause: 1/G = A + B k through codes 0, 16 and 31 missed code 16 by 0.17 %: the extracted trim
  units are not exact binary multiples (bit 4, one main unit, weighs 3.7e-4 less than 16 B at
  ff_hot).
- Fix: one weight a bit, from codes 1, 2, 4 and 8 (model/gainstage_model.sv D5_b, D1_b); code 31
  is then predicted within 0.01 %.
- Run: `signoff sim signoff/kowgain.toml model --corner ff_hot` (0.17 % to 0.08 %).

## F39 The gain stage's block run driven through 10 kohm
- Symptom: the output's settling at the clamp's release differed from the chain's.
- Cause: the end of the auto-zero kicks the column by +29.5 mV at 2.21 us at ff_hot, and its
  recovery depends on what drives the column.
- Fix: the block run drives the column with the pixel and its photodiode current, as the chain.
- Run: the ff_hot transistor row with waveforms (scratch folder build/agree_ff_hot).

## F40 Column moves counted twice in the model's agreement
- Symptom: model.gain_agree_pct 0.24 to 0.44 % at three corners.
- Cause: the rest-of-chain block run replays the gain stage's output up to 3.0 us, and the
  agreement also took the transistor row's column moves from 2.2 us.
- Fix: the agreement takes the transistor row's column from 2.99 us.
- Run: `signoff sim signoff/kowgain.toml model --corner tt` (and ss_hot, ff_hot).

## F41 The sample's step taken from the wrong reference
- Symptom: the model's offset about 1.35 mV low at tt (0.23 % of the gain-5 output).
- Cause: the step at the sample was measured from the follower's level at the clamp's
  release, while it was still settling.
- Fix: from the follower's settled start level; the settling goes into the cds offset.
- Run: the first tt run of the rest-of-chain block deck.

## F42 The trim's carry from code 15 to 16 raised the gain
- Symptom: gain at gain 5, tt, extracted, nominal: 4.9784 at code 15, 4.9829 at 16; bits 0-3
  summed 0.65 fF above bit 4 (F22, review B11).
- Cause: bit 4 was one main unit, bits 0-3 small units. Each small unit carries about 0.21 fF of
  wiring against 0.96 fF on the 34.7 fF main unit, and the Metal4 lines under G's strip added up
  to 0.6 fF a bit.
- Fix: a trim array of small units above the main ones, every bit (bit 4 too) from the same
  unit with the same Via4 and Metal4 stub, the bottom-plate lines on Metal3 clear of G's
  TopMetal1; the main unit bit 4 used is held off on VSS. Every step now lowers the gain by
  0.305 to 0.358 %.
- Runs: `signoff extract signoff/gainstage.toml gainstage`; `signoff sim
  signoff/drift/kowgain_drift.toml gain_read --corner tt --samples 0 --at trim=N`, codes 0-31.
- Left: with the new schematic, `gain_read --schematic` at tt, code 4 stops with "timestep too
  small" at 0.65 us (it passes without the bench's `.option klu`, and at the other corners); the
  extracted runs pass at every code. Schematic-only runs are outside CI.

## F53 Columns holding their bias: the bus amplifier's bias left as the row part
- Symptom: with VBN and VBPS sampled and held in each column (cells/colbias.spice, the gain
  stage's sink in the column) and the bias block otherwise as before, the noise bench's row part
  fell from the bias block's 94-106 uV (gain 1) to 40.1 uV at tt and 48.6 uV at ff_hot, but
  row_ratio_g1 was 0.131 at tt and 0.136 at ff_hot (gain 5: 0.097, 0.104): about 0.18 at ff_hot
  once the bus amplifier's own terms fall by a third. Of the 40.1 uV at tt, 39.9 came from the
  bus amplifier's phases (auto-zero and transfer): the IBCT sink XMN3 27.5 uV, VREF's 100 ohm
  source 26.5 uV, VBN through XMN3 12 uV; the clamp and the sample only 4.2 uV.
- Cause: the IBCT sink's own channel noise (a plain 8u/4u unit, gm about 60 uS) reaches the bus
  amplifier's mirrors unsampled in every column's transfer; its filter (1 pF on the diode) sits
  above 10 MHz.
- Fix: the master and the IBCT, VBPS and comparator sinks degenerated by 75 kohm of rppd (gm R
  about 4.5), the columns' VBN from a second diode: the IBCT terms fell to 12.1 (resistor) and
  7.9 uV (device) at tt, row_ratio_g1 0.099 at tt and 0.103 at ff_hot. VREF's source (the
  bench's 100 ohm, 26-31 uV at gain 1) is now most of the row part.
- Runs: scratch copies of the noise bench (build/scratch/noise_tt, noise_ff_hot, noise_tt_d),
  then `signoff sim signoff/kowgain.toml noise --corner tt|ff_hot` on commit c13fb8a.

## F54 The degenerated bias too slow for the first row with 2 pF filters
- Symptom: VOS 18 mV short of its final 0.515 V when the first row's auto-zero ended (2.2 us
  after the start of the 0.5 us supply ramp), OUT starting at 0.497 V instead of 0.53 V (scratch
  chain at tt, build/scratch/vos_d).
- Cause: the bias now comes up in a chain: IBIAS charges VBNR (2 pF, about 1.9 V), XMN1 pulls
  VBPS (2 pF, and the column's 3 pF hold) down, XMP3 charges VBN and the column's 2 pF hold; the
  gain stage's sink only conducted from 1.5 us.
- Fix: 1 pF on VBNR and on VBPS (the columns hold VBN and VBPS, so these filters matter only for
  IBCT and VBNC): every line settled by 1.2 us, VOS 5 mV short at 2.2 us (scratch vos_d1); noise
  unchanged (row_ratio_g1 0.0988 against 0.0986, scratch noise_tt_d1). At ss, 3.6 V, -20 C (F34's
  crossing) the first row starts at 0.56 V and the chain reads 0.38 % (`signoff sim
  signoff/crossings/kowgain_crossings.toml chain --corner ss_cold_3v6 --samples 0`, c13fb8a).

## F55 Exact 10 uA into the bus amplifier raised the column memory
- Symptom: memory_mv 0.516 at tt against 0.499 before (scratch chain, build/scratch/chain_tt_d).
- Cause: the degenerated sinks carry 10.00 uA over every corner; the former plain mirrors gave
  10.15-10.26 uA at their drains (channel-length modulation at IBCT's 2.45 V), and the bus
  amplifier was designed with that: 2 % less tail and second-stage current.
- Fix: the sinks' resistors 280 squares against the master's 288: 10.24-10.26 uA at tt, ss_cold,
  ss_hot and ff_hot (scratch op, build/scratch/ibct); memory 0.501 mV at tt (scratch), 0.498 mV
  (`signoff sim signoff/kowgain.toml chain --corner tt`, c13fb8a).

## F56 Memory at ff_hot 0.009 mV up, within the bench's own scatter
- Symptom: memory_mv 0.593 at ff_hot (`signoff sim signoff/kowgain.toml chain --corner ff_hot`,
  c13fb8a) against 0.584 before; 0.582 with the columns' holds and the former bias.
- Cause: not found. Scratch variants (build/scratch/chain_ff_*) that put back, one at a time, the
  plain IBCT sink, 2 pF filters, a filtered VBN, the plain comparator and VBPS sinks gave 0.588
  to 0.594; the same circuit with one netlist line moved gave 0.588 and 0.595, and the former
  design read 0.589 with reltol 2e-5 instead of 1e-4 (this design 0.597): the figure scatters by
  about 0.006 mV with the solver's steps, and the row's limit (0.6 mV) lies inside that scatter.
- Fix: none; the row is met (0.593 mV). The bus amplifier's memory is its own step's work.

## F60 The cal bench ran the old logic after the RTL changed
- Symptom: `signoff sim signoff/kowgain.toml cal --corner tt --samples 2` (and ss_hot) with the
  shortened logic (20-clock hold, 6-clock trials) and the cal bench's new timestamps: done = 0 at
  43.5 us, trim codes 12 and 20, no gain5 (the row not measured).
- Cause: the bench co-simulates build/rtl/kowgain_cal, which only `make rtl` rebuilds; `signoff
  sim` does not, so the old 32-clock, 7-clock-trial logic ran against the new timestamps and was
  still in its first pass's last trials at the read instant.
- Fix: `make rtl` before any cal run after an RTL change (`make test` and `make` build it first);
  the same runs after it are the ones reported.

## F61 The gain-1 staircase moved when the model bench's trim codes were dropped
- Symptom: `signoff sim signoff/kowgain.toml model --corner tt` (and ss_cold) with model_gs.sp
  at code 16 alone at both gains: dr_g1_db, gain_agree_pct and every gain-5 figure equal to the
  run before, but the gain-1 figures moved: gs_g1_code16 0.997899 -> 0.997975 at tt (0.998177 ->
  0.998165 at ss_cold), gs_vos_out_g1_v 0.54182 -> 0.54242 V (0.58873 -> 0.58976), inl_model_g1_pct
  0.0144 -> 0.0141 (0.0267 -> 0.0277), conv_fs_model_g1 0.758493 -> 0.758504.
- Cause: the gain-1 staircase then began 23 us earlier, after one auto-zero instead of seven
  (gain 5's six trim codes no longer ahead of it): its start level and gain carry that history,
  far beyond the readings' 10 uV resolution. Not found which node holds it (not run further).
- Fix: the CI deck keeps gain 5's seven codes and drops only gain 1's six, which come last, so
  every reading up to the end of the gain-1 staircase is on the same timeline as before; gain
  1's trim is `make model-trim`, outside CI.

## F62 The calibration's length is not its cost
- Symptom: with the hold cut from 32 to 20 clocks and one settle clock a trial (the run 62.5 to
  51.5 us, 18 % shorter) the cal bench's time points fell 5 % only (17861 at tt, nominal, commit
  9040533; 17034 and 16863 at tt samples 1 and 2, 16917 and 16947 at ss_cold, 16140 and 16172 at
  ss_hot); the CPU a run, 148.9 s at tt before (machine at load under 1), was 148.7 s at tt,
  141.7 s at ss_hot, 153.4 s at ss_cold and 156.3 s at ff_hot after (load 2 to 4 from other
  jobs), no fall that the load's own spread would show.
- Cause: a scratch copy of the tt run writing every time point (build/prof/cal_tt) shows where
  they go: each trial costs about 1320 points, nearly all in the 25 ns after each of its five
  logic edges (140 to 300 points an edge, in two bursts of 5 to 10 ps steps: the logic's kit
  buffers and the level shifters' thin-oxide inverters switching), while a clock with no logic
  change costs about 42 points (its two edges and the 20 ns step limit). The ten trials hold 74 %
  of the points, the hold 7.5 %, the supply ramp 7 %, the readouts 8 %. The hold and the settle
  clocks are quiet clocks.
- Fix: none that keeps the trials: the rows' levers leave the cal bench near 95 % of its cost.
  Kept: the shorter logic (a shorter power-up, same codes and gains at every sample run).
- Runs: `signoff sim signoff/kowgain.toml cal --corner C --samples 2 -j 1` at tt, ss_cold,
  ss_hot, ff_hot on commit 0a17bb5; the profile deck from `cal --corner tt --samples 0`.

## F63 A longer time step moved the offset bench's figures
- Symptom: the offset bench at tt (nominal, scratch copy build/prof/off_tt of `signoff sim
  signoff/kowgain.toml offset --corner tt --samples 0`) spends 1600 of its 2626 time points at
  its 4 ns step limit, 25 points in every 100 ns outside the phase edges. With `tran 20n` the
  points fell to 1517 and the iterations 8916 to 6850 (CPU 26.0 to 21.1 s), but VOUT's dark
  level moved 0.29 mV (vos_mv 5.61 to 5.90), the column's level at the clamp 6.0 mV and S before
  the transfer 0.28 mV.
- Cause: the 4 ns limit carries accuracy in the slow stretches (the column's and the pixel's
  start-up); a longer limit is an accuracy option everywhere, not a lever.
- Fix: not kept; every row bench keeps its step.

## F64 A higher Newton iteration limit left the cal bench as it was
- Symptom: the cal bench at tt, sample 1 (scratch copies build/prof/cal_ref, cal_itl4 of the run
  `signoff sim signoff/kowgain.toml cal --corner tt --samples 2` on commit 0a17bb5), with
  `.option itl4=30` against the default: the same 68448 iterations, 17034 accepted and 4682
  rejected time points, the same figures (code 14, gain5 4.99995, err_precal_pct -0.647571).
- Cause: no time step is cut for want of Newton convergence; every rejected point is the
  truncation-error check's (the logic edges of F62).
- Fix: not kept (no effect).

## F65 The CDS clamp fault's patch stopped applying when the column changed
- Symptom: the clean-clone CI run of ea0d405 ended SIGNOFF FAIL on signoff/kowgain.toml with
  "error clamp_by_sample: patch exited with 1: 1 out of 1 hunk FAILED" (faults check); every
  spec row ran.
- Cause: tests/faults/clamp_by_sample.patch carried the context lines of cells/column.spice before
  the column's sampled bias (the follower's instance now on VBPSH); the patch was not rebased with
  the column, and no run of the faults was made before CI.
- Fix: the patch rebased on the new column (commit 811b4d8): the same one-line slip, CLAMP wired to
  SAMPLE on the column's CDS instance; `patch -p1 --dry-run` on a copy of cells/ applies it.
- Run: the CI runs of ea0d405 (failed) and 811b4d8.

## F66 The group bench ran past signoff's 30-minute limit
- Symptom: `signoff sim startup --corner tt` on 5f40fad (the sixteen full columns, `tran 4n
  36.6u`) stopped at signoff's 30-minute run limit with no figure. Scratch copies of that run
  with a 20 ns step, and with a 20 ns step and the level shifters left out of columns 2 to 16,
  had not finished after 24 CPU-minutes each (stopped by hand).
- Cause: the run is about 43600 equations (5400 transistors); each Newton iteration took about
  36 ms (80 % of it the devices' evaluation: `rusage all` over the first 0.3 us, scratch
  build/group_cost/p0), and the power-up below (F67) kept every node moving through the
  calibration's hold, so no stretch of the run was cheap.
- Fix: the bias fix of F67, and columns 2 to 15 simulated without the blocks that touch no shared
  line in the bench's phases (benches/column_rest.inc: the shifters and the comparator, 140 of
  334 transistors a column); the read columns stay complete. With both, 23 CPU-minutes at tt with
  the 4 ns step (`signoff sim startup --corner tt` on 11ab06f; 18.9 ss_hot, 20.1 ff_hot, and
  ss_cold stopped at the 30-minute limit). Then a 10 ns step, which moved the row figures by 3 uV
  at most at tt (benches/startup.sp's comment): 12.6 minutes at tt, 20.7 at ss_cold (f9d5488).
- Run: scratch build/group_cost/p0, p4 to p8 (segment times, the 10 ns copy), then the `signoff
  sim startup` runs above.

## F67 Sixteen feedback plates pulled VOS below ground at power-up
- Symptom: the group from its ramp at tt (scratch build/group_cost/p5, the bench's first 9 us on
  d819bae's bias): at AZ's first rise (3 us) VOS fell to -0.42 V and climbed back at a steady
  0.126 V/us, within 1 mV of final only at 8.7 us; every gain stage's OUT followed it. The run's
  first 9 us took 550 s of CPU (2940 time points, 15209 iterations).
- Cause: the plates come in from the open-loop OUTs near 0 V; VOS's flipped voltage follower
  sinks hundreds of uA but sources only its 5 uA bias (XMP5), and 5 uA into the line's 35 pF is
  0.13 V/us. The scratch deck that sized it had ideal plates at 0 V and showed 10 mV and 6.6 us.
- Fix: the follower at four times its current and widths (XMP5 120u, XMOF 20u, XMOS 8u, XCOA
  1.2 pF; cells/bias.spice): 20 uA, about 0.57 V/us; the one-column supply 0.643 mA at tt
  (`signoff sim supply --corner tt`, limit 0.68 as the group's target).
- Run: `signoff sim startup --corner tt` (figures in doc/design_review.rst, E1).

## F68 The offset spread at ss_hot rose with the group's bias
- Symptom: offset_dark's sigma over 20 samples at ss_hot 0.491 mV (`signoff sim offset --corner
  ss_hot` on 879f5ae), against 0.353 mV in the CI run of ea0d405 (tt 0.206 against 0.171); a
  scratch copy with the former pixel gave 0.486 mV at ss_hot, so the pixel's new reset is not the
  cause. The spread is in the CDS sample node S before the transfer (s_pre_mv sd 0.45 mV; the
  pixel's share pixel_mv sd 0.003 mV, the bus amplifier's bus_part_mv sd 0.09 mV).
- Cause: not established. It came with the group's bias (d819bae: the column holds track outside
  the CDS window, new diodes and mirrors in the bias block), the only change on the path between
  the two runs besides the pixel.
- Fix: none yet; the target offset_sigma_0p5mv is met at every corner (0.467 mV at ss_hot on
  fa8cb2a, 95 % upper bound 0.640 mV; 0.251 ff_hot, 0.226 ss_cold, 0.202 tt).

## F69 A charge floor on the truncation check aborted cal runs
- Symptom: the cal bench with `.option chgtol=1e-12` (2.6 times fewer time points, 27.9 against
  about 70 CPU-minutes over its 32 runs) stopped with "Timestep too small" in the supply ramp at
  tt sample 4 (0.646 us) and ss_cold sample 8 (0.750 us); at ff_hot sample 5 the trim ended at
  code 13 (gain5 5.00761) against 14 (4.99075) without it (`signoff sim cal --corner C -j 2` on
  e527806, with and without the option at tt and ff_hot).
- Cause: of the aborts, not established (ngspice names no node); ff_hot sample 5's two results
  lie one code apart either side of 5.00 (4.99075 and 5.00761), the half-code ambiguity of
  cal_round_one_lsb, which a different step sequence tipped.
- Fix: not kept.

## F70 The offset bench's pixel share came out in steps of echo's digits
- Symptom: pixel_mv, 0.75 times the column's fall between the clamp's release and SAMPLE, came
  out on 7.5 uV steps against a share of about 14 uV at tt (first cut of the offset bench's
  split, `signoff sim offset --corner tt`).
- Cause: the deck wrote the column's two levels (about 2 V) with `echo`, which prints six
  digits (10 uV on 2 V), and `meas` keeps seven.
- Fix: the deck writes the fall itself in mV (the node less its level at the clamp's release),
  not the two levels (879f5ae); tests/test_measure.py checks that an 18.5 uV fall comes through.

## F71 The logic's bridges tightened the whole cal run's step control
- Symptom: the cal bench's runs report "Reducing trtol to 1 for xspice 'A' devices"; its cost sits
  in the time points after the logic edges (F62), and a charge floor (F69) was not usable.
- Cause: ngspice lowers the truncation-error tolerance trtol from its default 7 to 1 for the
  whole circuit when XSPICE devices are present, so every analog node takes the steps that the
  digital bridges were given.
- Fix: `set xtrtol=7` in benches/cal.sp's control section (ngspice then prints "Override trtol to
  7 for xspice 'A' devices"). Side by side on f9d5488, all 32 runs (`signoff sim cal --corner C
  -j 3` in two worktrees at once): 31 codes the same, gain5 within 5e-5 and err_precal_pct within
  9e-4 % in those; ff_hot sample 5 trims to code 13 (gain5 5.00764) against 14 (4.99074), one
  code either side of 5.00, inside both gain5 rows; 20 against 30 minutes of wall time.
- Run: those two sets (scratch copies of their run logs in /work/cal-compare, not committed).

## F72 Sixteen columns' input sides on the divider's TAP2 moved the calibration's step
- Symptom: the group calibrated by the logic (`signoff sim cal_group --corner C` on 2f31e6a,
  nominal) trimmed column 1 to code 11 at tt (gain5 5.0493) and 8 at ss_hot (5.1053, over the
  5.05 bound), where one column alone trims to 14. TAP2 at the comparator reset's release sat
  2.40 / 2.66 mV above its settled 0.159 V in the first trial (tt / ss_hot) and 3.9-4.4 /
  8.0-8.7 mV below it in every later one; column 1's OUT step from the reset's release to the
  strobe was 803 / 805 mV in the first trial and 746-799 / 722-781 mV after.
- Cause: CAL_L and STEP_L reach every column, so each trial puts all sixteen gain-5 input sides
  (1600 MIM units, about 3.5 pF a column, 56 pF in all) on TAP2, which sat behind 4.2 kohm
  (units of 8 um x 75 um, 2.44 kohm): 0.24 us at tt. STEP's fall at clock 0 pulls the tap
  towards 0 V and the auto-zero's release at clock 1 kicks it up; the comparator's reset is
  released 1.0 and 0.5 us after these. The first trial, after the 10 us hold, sees only the kick
  (a step too large, so the MSB is kept); the later ones see the fall not recovered (steps
  short). The cal bench has one column on the divider (about 15 ns).
- Fix: the divider's units at the same 600 um2, 20 um x 30 um (1.5 squares, about 393 ohm): TAP2
  sees 681 ohm, about 38 ns with the group's 56 pF, and TAP10 1.31 kohm; the string draws about
  0.2 mA from VREF while CAL_H is high (cells/divider.spice).
- Run: `signoff sim cal_group --corner C` on the fix at every corner (nominal), with every column
  of the group complete (cells/kowgain.spice, sixteen comparators on IBCMP): code 14 at each,
  gain5 4.9986 tt, 5.0024 ss_cold, 5.0030 ss_hot, 4.9938 ff_hot; TAP2 within 0.034 mV of the
  settled tap at every reset release (cal_group_tap 0.022 % at ss_cold, its worst, the same in
  every trial). The cal bench on the fix at tt and ss_cold (`signoff sim cal --corner C`, 8
  samples each): the same codes as in the CI run of 2c3d51b and gains within 1e-4 of it.

## F73 The group calibration bench takes about an hour of CPU a corner
- Symptom: benches/cal_group.sp's first runs (`signoff sim cal_group --corner C`, four corners and
  four more side by side on 8 cores) ran past signoff's 50-minute default and were stopped; on
  2f31e6a and fea72ca they took 58 to 66 CPU-minutes each (minutes = 150 since).
- Cause: sixteen extracted gain stages (each about 270 transistors, most of a column's) through
  47 us with the logic's clock: a scratch copy of the tt deck to 6 us (the supply ramp and the
  start of the hold) had 43,836 equations, 1,599 time points and 66 ms an iteration.
- Tried: columns 2 to 16 without their comparator, down-shifter and strobe and trim shifters
  (92 transistors fewer each): still running after 40 CPU-minutes a corner (four runs side by
  side; stopped), no saving worth leaving the fifteen comparators' load on IBCMP out of the
  group; its first try also left their decision pins floating (singular matrix, the operating
  point lost, "Timestep too small" at 0.96 us at tt). A sine clock cut the first 14 us's time
  points by 14 % only (2,384 against 2,769).
- Fix: none; the bench runs the whole group. Its rows come last in signoff's order (the
  project's rows follow the locked ones), so in CI its four runs start after the others have
  been dispatched.
- Run: those scratch copies (build/calgroup_probe, not committed) and `signoff sim` runs.

## F74 CI did not finish in its 120 minutes with the group calibration in the main configuration
- Symptom: CI of 94aa96e stopped at its 7200 s limit during `make test`. In the clean-clone run
  of the same commit here, signoff dispatched cal_group's four runs 52.6 minutes into
  signoff/kowgain.toml, after every locked row's runs, each to take about an hour beside the
  planted faults' runs.
- Cause: signoff dispatches a configuration's runs in the order of its rows, the locked rows
  first, so a project row's bench waits for all of them; the group bench is the longest there is.
- Tried: the power-up without the ramp (supplies and VREF at their values from the operating
  point): dynamic and true gmin stepping, source stepping and the transient operating point all
  failed ("Timestep too small"), so the ramp stays. The group's configuration on 4 cores and
  the others held to the other 4 (`signoff run -j 4`, CI of d1bbae4 here, stopped): 32 minutes
  in, signoff/kowgain.toml had reached only its cal bench's ss_cold samples (inl 16 minutes a
  corner against 12 on 8 cores), on course for well over an hour.
- Fix (not enough): the group's two rows and its bench in a configuration of their own,
  signoff/kowgain_group.toml (the same cells and settings, signoff/parts/kowgain_cells.toml, and
  the locked corners, checked equal by tests/test_configs.py); `make test` starts it in the
  background first, one run a core, and runs the other configurations beside it on every core
  at nice 10, so that they take what its four runs leave and the whole machine after. The bench's step limit is 100 ns where
  nothing moves.
- Run: scratch copies of the tt deck to 15.1 us (/work/calgroup_cost, not committed; the first
  alone, the others three side by side on 8 cores): 624 s of analysis, 2,992 time points and 9,839 iterations with the default limit (20 ns),
  532 s, 2,671 and 9,138 with 100 ns; 480 of the 624 s were spent loading the matrix (43,836
  equations).
- Result: the clean-clone CI run of fee9704 here, with the group's four runs started first at
  normal priority and the other configurations at nice 10: the group ended SIGNOFF PASS after
  4015 s, but signoff/kowgain.toml ran at about half its speed beside it (its cal bench 5
  minutes a run against 4) and `make test` was still in its planted faults 127 minutes in, past
  CI's limit. The group's configuration now runs outside CI (`make group`, signoff/pending
  cal_group_in_ci) until its bench costs less.

## F75 The divider of F72 left the noise and model benches' operating point unsolved at ss_cold
- Symptom: the clean-clone CI run of fee9704 here: noise_g5, noise_g1, row_noise_g1, _g5, dr_g1
  and model_agree gave no value at ss_cold (gmin and source stepping failed in the noise bench
  and in the model's model_noise deck; the noise bench's post then read NG 0.0066); the CI of
  94aa96e showed the model's failure too. Those rows were met at ss_cold in the CI run of
  2c3d51b, before F72's divider.
- Cause: not found at the time of the revert; found later in the noise bench (F76).
- Fix: the divider back to its units of 8 um x 75 um (cells/divider.spice, benches/stab_gs.sp and
  cells/calmux.spice as at bf2be3e), so F72's fault of the group calibration is open again.
- Run: the CI run of fee9704 (the failure), and `signoff sim signoff/kowgain.toml noise --corner
  ss_cold` on each divider side by side (build/noise_ss_cold_olddiv on ef156de,
  build/noise_ss_cold_newdiv on fee9704; not committed): with 8 x 75 um units every noise row is
  measured (row_noise_g1 0.0954, row_noise_g5 0.0697); with 20 x 30 um units the post fails as
  in CI (NG 0.0066). The model bench and the whole CI are not rerun on the revert.

## F76 The noise bench's bus-amplifier operating point at ss_cold depended on Newton's start
- Symptom: F75's failure again on F72's divider (`signoff sim signoff/kowgain.toml noise --corner
  ss_cold`, build/noise_ss_cold_units20x30, not committed): the P3 operating point (the bus
  amplifier's auto-zero) failed gmin and source stepping, the transient op ended, and the P4
  operating point (transfer) was then found with the amplifier's output at 3.0 V, its inverting
  input at 0.99 V and VOUT at 2.14 V, where the part's transfer holds VOUT at VREF; NG 0.0066.
- Cause: in P4 the amplifier's loop is closed only through the bench's 1 Gohm RFXINM (INM's DC
  path), and the switched nodes around it are held by gigaohms; Newton from ngspice's own start
  reached VREF or failed by chance of the matrix. F72's divider is off in this bench (CAL_H low)
  and only changed the matrix. The old divider's runs found the right point by the same chance.
- Tried (scratch copies of the ss_cold deck, build/p4_op_probe, not committed): RFXINM 100 Mohm
  (P3 found, P4 again at 2.15 V with no warning); `.options itl1=1000` (P3 failed as before).
- Fix: benches/noise.sp starts Newton at the phases' own state, `.nodeset` of VOUT, the amplifier's
  output and its inverting input at 1.2 V (a starting guess that is released); the model's
  model_noise deck is that deck. F72's divider is back (cells/divider.spice, benches/stab_gs.sp,
  cells/calmux.spice), which closes F72's fault again.
- Run: `signoff sim signoff/kowgain.toml noise --corner C` on the fix at every corner
  (build/noise_nodeset_C): VOUT in transfer at 1.2 V at each; at tt, ss_hot and ff_hot the
  noise figures within 0.013 uV of the clean-clone CI run of fee9704 (the same divider, no
  nodeset) and the row ratios equal.
- The whole CI on the fix (clean clone of bb1229a): every noise and model row measured at every
  corner; SIGNOFF OPEN on kowgain with only pending rows, 3 of 3 faults caught. Rows that moved
  against the run of 2c3d51b (the divider of 8 um x 75 um units), each still inside its limit
  but transfer_window, which was missed before too: gain5_cal's lowest 4.9851 at ss_hot sample 6
  (4.9855 at ss_cold sample 3), function 1.25 % at ss_hot (1.213), model_agree 0.0347 % at ss_hot
  (0.0251 at ss_cold), inl_g1 0.0603 % (0.0594), first_row 0.018 and row_memory 0.023 mV at
  ff_hot (0.010, 0.006), out_start 0.0192 mV at ss_hot (0.0142 at ss_cold), transfer_window
  0.38 ns at ss_cold (0.61 at ss_hot).
