Kowgain design review table
===========================

The findings of the plan's design review (R1 to R8), of its second review (S1 and S2) and of the
review of the first cut (C1 to C6), each with the failing case, the fix in this design, the bench or test
that shows it, and its status. Figures are from the schematic; "tt" figures come from
``signoff sim signoff/kowgain.toml BENCH --corner tt`` runs, the corner figures from the same
command at the named corner (no mismatch samples unless said). Where a run is not built yet,
the item stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 22 25 22 23

   * - Finding
     - Failing case
     - Fix in the design
     - Test or run that shows it
     - Status
   * - R1 one net, three signals
     - Pixel reset and logic reset, the two amplifiers' auto-zeros and the logic's az fold into
       one net in ngspice; the bus amplifier's auto-zero at 6.0 us also auto-zeroes the gain
       stage while SAMPLE falls (6-12 % error).
     - Names by purpose and domain: RSTPIX_N / RSTL_N, AZ / BAZ / BRST, logic nets ``*_L``,
       shifted ``*_H``; phasemux placed in cells/column.spice.
     - chain (function_tt): conv_err_pct.
     - Fixed: 2.5 % at tt (limit 5 %); 2.0 % ss_cold, 3.3 % ss_hot, 2.7 % ff_hot (function,
       limit 10 %).
   * - R2 phases short of VDDA
     - At ff_hot a PMOS switch whose gate stops at 3.3 V leaks; PD droops tens of mV before
       SAMPLE.
     - Every bench phase swings to the corner's {vdd}; the IP's own phases are made on VDDA
       (lsup, phasemux, the switch inverters).
     - chain and inl at ff_hot; chain prints pd_droop_mv_g1 and _g5 between reset and SAMPLE.
     - Fixed: droop 0.3 / -1.2 mV at tt, -0.8 / -1.9 mV at ff_hot (g1 / g5); function 2.7 % and
       inl 0.0175 % FS at ff_hot.
   * - R3 sfbuf headroom at ss_cold
     - OUT topping at 1.7 V drives the follower's source into triode: INL 0.8-1 % FS.
     - OUT starts at VOS (about 0.53 V) whatever Vth is (feedback plates on VOS during AZ);
       sfbuf on its own bias VBPS, current source Vdsat about 0.13 V.
     - inl prints sfbuf_cs_vds_top_v and sfbuf_cs_margin_v at the top of the swing; inl at
       ss_cold.
     - Fixed: margin over the 0.15 V Vdsat 1.09 V at tt, 0.65 V at ss_cold, 0.74 V at
       ss_hot; inl 0.0052 % FS at ss_cold.
   * - R4 noise sum and dynamic range
     - Back-end kT/C and the bus amplifier referred at gain 1; CA of 1 pF gives 66.3 dB at
       ff_hot.
     - CC 6 pF, CS 2 pF, CO 2.0 pF, CA 4.06 pF, bus amplifier gm1 0.85 mS.
     - noise prints every term (an estimate); the model bench (kowgain/model.py, command bench
       model) takes each block's term from the noise bench's method at the run's corner and its
       model (model/kowgain_chain.sv) sums them: model.dr_g1_db; the planted fault CS a tenth
       (tests/faults/cs_tenth.patch) fails it.
     - Met: dr_g1 66.65 dB at ff_hot (vn_g1 371.9 uV), 67.86 ss_hot, 67.98 tt, 69.15 ss_cold
       (`make linearity`'s model runs, `signoff sim signoff/kowgain.toml model --corner C`);
       margin 0.65 dB at ff_hot, the bus amplifier's CA and amplifier terms 262 and 174 uV of
       it (B22). With CS a tenth, dr_g1 53.56 dB at tt (1679 uV). noise_g5 103 uV at ff_hot.
   * - R5 divider ratio mismatch
     - 2 kohm units at 1 um give a TAP10/TAP2 ratio sigma of 0.42 %.
     - 15 rppd units of 600 um2 (20 um x 30 um, E4), dummies at both ends, common centroid when
       drawn.
     - cal with 8 mismatch samples (resistor mismatch included) at each corner.
     - Fixed: gain5 4.9868 to 5.0018 over 8 samples at each of the four corners (limit 4.95 to
       5.05; the 0.3 % stretch met too), CI run of commit f3bc89c.
   * - R6 the SAR truncates
     - Both passes stop on the same side; the mean is biased half an LSB.
     - The plan put cmpin's reference side half an LSB HIGH. With this logic (keep a trial bit
       while the output step exceeds the reference: the largest code above the threshold) that
       biases the result 0.5 to 1.5 LSB high; the reference side is instead half an LSB LOW.
     - cal at tt: with the plan's fix trim 15, gain5 5.0128 (+0.26 %) against 4.9971 at 16;
       with the reference low, trim 16, gain5 4.9972 (doc/failures.md F11). The logic bench
       (tb/kowgain_cal_tb.sv, command bench logic, `signoff sim signoff/kowgain.toml logic`, the
       gain stage and comparator models in the loop): 256 untrimmed gains, every 1/8 LSB over the
       trim range, times 7 comparator offsets over +-3 sigma (sigma 2 mV); each pass's code
       against its threshold, the two passes' mean within half an LSB of the ideal (real) code
       inside the capture range, the result the rounded mean, every output from reset to done.
     - Fixed: logic.failures 0 of 1792 cases. The final code is the ideal rounded one in all but
       292 of the 1515 cases inside the capture range, those one code off (B15); 97 cases at the
       trim range's ends lie outside it (B16). Both printed by the bench and listed (pending).
   * - R7 finite gain at gain 5
     - The gain-1 extension idle on G: beta 0.1, 60 dB, a 1 % error that moves with
       temperature.
     - X moves to the input side at gain 5 (Cin = C + X); A0 at least 70 dB.
     - stab_gs prints a0_db, beta_g1, beta_g5 and a0beta_g5_db; `make drift` (kowgain/drift.py,
       record doc/drift.md) calibrates with the cal bench at ss_cold and reads the gain at
       ss_hot with the same trim (benches/gain_read.sp), nominal and on 4 mismatch draws.
     - Fixed: a0_db 78.0 at tt, 75.5 at ff_hot, beta_g5 0.114 (the input device's Miller
       capacitance on G lowers it from 1/6), a0beta_g5 59 dB. Drift from ss_cold to ss_hot
       +0.013 to +0.014 % over the 5 draws (transistors, extracted gain stage with the trim
       array of B11, `make drift` on commit 2344005; the architecture's estimate 0.07 %):
       nominal calibrated to 5.0024, read 5.0031 hot.
   * - R8 bus amplifier recovery
     - A 50 ns auto-zero after a full-scale or over-range column leaves the output slewing.
     - BRST shorts CO and puts VOUT and BUS on VREF with switches; an early phase inside the
       cell pulls the amplifier output to VREF before its auto-zero (S1).
     - chain transfers the measured column right after an over-range previous column.
     - Fixed: the 110 ns reset of C2; memory_mv at most 0.584 mV (ff_hot) at the locked corners,
       function 2.12 % at ff_hot (CI run of 0dc4fe0); 0.61 to 0.63 mV at four hot crossings
       (B14, runs on a117dab and 219d994).
   * - S1 the hard reset stops the auto-zero
     - BRST holds VOUT and BUS on VREF while BAZ closes the amplifier: CA stores about 0 V and
       dark VOUT is off by about 2.5 Vos.
     - A switch from the amplifier output to VOUT, open during the auto-zero; the output closes
       only onto its inverting input through CA while VOUT and BUS sit on VREF; reconnected
       after BAZ opens (cells/ctia.spice).
     - Scratch transient of the cell with a 5 mV offset planted in a copy: dark error 1.96 and
       4.04 mV before, -0.004 and 0.06 mV after (build/work/ctia, not committed); offset with
       20 mismatch samples (offset_dark, sigma) at each corner.
     - Fixed: offset_dark sigma over 20 samples 0.36 mV at tt, 0.35 ss_cold, 0.54 ss_hot,
       0.74 mV ff_hot (limit 1 mV), CI run f3bc89c.
   * - S2 calibration before start-up
     - The logic starts its first trial at once after reset; amplifiers ready at 8 us reject
       bits 16 and 8 and the mean lands 2.2-2.6 % high.
     - The logic holds CAL high with the gain stage in auto-zero for 20 clocks (10 us, the
       startup row's own limit; 32 clocks, 16 us, until the CPU budget's step) after reset
       before the first trial (rtl/kowgain_cal.sv).
     - cal starts from a supply ramp with RSTL_N released at its end.
     - Fixed: nominal runs at every corner end on trim 16, gain5 4.9972 (tt), 4.9983 (ss_cold),
       4.9987 (ss_hot), 4.9975 (ff_hot); 32 samples within 4.9868 to 5.0018 (CI run f3bc89c).

Review of the first cut
-----------------------

The first cut's netlists, benches and clean-clone CI run were reviewed (C1 to C6). Figures here
are from the clean-clone CI run of commit a117dab (schematic, with the gain stage simulated from
its extracted layout) unless a ``signoff sim`` run is named.

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 25 20 17

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that shows it
     - Status
   * - C1 gain-1 noise and its estimate
     - The noise bench summed 429 uV at ss_hot (65.4 dB); CA's held voltage is 85 uV from .noise,
       not kT/CA; CO's term is kT(CO + C_bus)/CO^2; front-end terms were abs() of negative
       differences (467 uV at tt when corrected).
     - Serious: dr_g1 (66 dB) fails.
     - Estimate: one .noise per sampling phase, per-device terms by block, CO's term from the
       measured noise gain; a missing block or negative C_bus fails (F18). Circuit: bias
       filters (F19, F34), bus amplifier tail 240 uA, Cc 4.8 pF, 110 ns reset (F24); attempts F31,
       F32 not kept.
     - noise at every corner (prints every term, vin_g1_uv, dr_g1_est_db); tests in
       tests/test_measure.py.
     - Estimate fixed. Gain 1: 319 uV tt, 279 ss_cold, 324 ss_hot, 372 uV ff_hot (66.7 dB); with
       10 pF bias filters 309 / 360 uV (tt / ff_hot, ``signoff sim`` runs), but those failed the
       start-up at a crossing (F34): the 320 uV target open at ss_hot and ff_hot
       (signoff/pending noise_g1_320uv). noise_g5 met: 103 uV at ff_hot. The CI run of 0dc4fe0
       (trim array of B11): gain 1 319.9 tt, 279.5 ss_cold, 324.1 ss_hot, 372.6 uV ff_hot; the
       model's dr_g1 66.64 dB at ff_hot, met with 0.64 dB to spare (B22); noise_g5 103.7 uV at
       ff_hot.
   * - C2 column memory
     - A dark column after an over-range neighbour read 7.3 mV off at tt, 16.9 mV at ss_hot.
     - Serious: 2.8 % of the output.
     - Bus slot: 110 ns reset (BAZ; BRST the first 100 ns, the bus released before the
       auto-zero ends), VOUT reset opened after the auto-zero switch, 80 ns transfer (F24, F28).
     - chain prints memory_mv (both gains); row memory (signoff/kowgain.toml) at most 0.6 mV.
     - Fixed: 0.495 mV tt, 0.443 ss_cold, 0.557 ss_hot, 0.582 mV ff_hot (little margin at
       ff_hot; 0.35 mV there with the slower 10 pF bias filters, ``signoff sim`` run).
   * - C3 dark-offset margin
     - offset_dark sigma 0.74 mV at ff_hot, 95 % upper bound 1.02 mV.
     - Moderate: inside the 1 mV limit, not its 0.4 mV budget.
     - The bus part halved by the VOUT reset's order (F28); the rest is the pixel's dark drift
       between clamp and SAMPLE at 85 C (F33, a longer reset device made it worse).
     - offset with 20 samples, printing col_drift_mv, s_pre_mv, bus_part_mv.
     - Met since D5's fix (below). Before it: open at ss_hot, sigma 0.538 mV (95 % bound 0.74 mV), 0.419 ff_hot, 0.263 ss_cold,
       0.200 tt over 20 samples; the faster bias (F34) took most of ff_hot's dark drift away
       (0.75 mV before). With the trim array of B11 (CI run of 0dc4fe0), open at ff_hot: 0.552 mV
       there (95 % bound 0.756 mV), 0.469 ss_hot, 0.218 ss_cold, 0.173 tt. Met with the bench
       pixel's new reset (D5 under "Review of the group"): 0.467 mV at ss_hot (fa8cb2a).
   * - C4 inl swing
     - The fixed step gave a 0.790 V column swing at ss_hot.
     - Moderate: the row judged short of its 0.8 V.
     - The step is scaled per corner from a first readout to a 0.82 V top swing; the post
       script refuses a swing under 0.8 V (tests/cases/inl_short_swing.txt).
     - inl: dcol_max_v at every corner.
     - Fixed: dcol_max_v 0.8197 to 0.8200 V at every corner; inl_g1 0.0608 % FS at ss_hot (worst).
   * - C5 real loads and slew
     - stab_gs loaded OUT with stand-ins; the bus amplifier's slew never measured.
     - Minor.
     - stab_gs loads OUT with sfbuf (and its cds cell) and cmpin; stab_ctia's third copy
       measures the slew in the transfer configuration.
     - stab_gs, stab_ctia (slew_vus).
     - Fixed: pm_gainstage 91.2 deg at ff_hot on the extraction (93.2 tt, 98.1 ss_cold, 99.3
       ss_hot; signoff/gainstage.toml the same); slew 21.3 (ss_hot) to 28.5 V/us (ff_hot) (B4).
   * - C6 the project stands alone
     - ctia.spice, failures.md and this table cited a work item from outside the project by
       number, and scratch folders were named after a role rather than their contents; the RTL
       header said the reference is half an LSB high.
     - Minor.
     - The second plan review's cases are S1 and S2 here; scratch folders renamed; the RTL
       header says low.
     - ``grep`` of the tree.
     - Fixed.

Review of the signed-off IP
---------------------------

The signed-off IP's netlists and layout script were reviewed, with scratch runs at single
corners (D1 to D7). D1, D2 and D4 belong to the bus readout's step, D3 and D5 to D7 to the
column's step. Figures are from the clean-clone CI run of commit ea0d405 (schematic, the gain stage
from its extracted layout) unless a ``signoff sim`` run is named.

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 25 20 17

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that shows it
     - Status
   * - D1 transfer incomplete
     - At ss_hot the transfer loop has 12.2 MHz and 94 deg (Cc sized for the auto-zero loop);
       at the read instant (6.39 us) VOUT is 0.85 / 1.86 / 4.34 mV short of its settled value
       at 0.2 / 0.4 / 0.79 V column steps; the bow is 0.054 % FS of inl_g1's 0.0588 %.
     - Serious
     - Not fixed yet: the bus amplifier is unchanged. The chain bench now holds the measured
       column's COLSEL 600 ns in its function rows, which leaves VOUT up to the read instant
       as in the real slot, and prints the shortfall and the window.
     - chain: transfer_short_mv (project row transfer, at most 0.3 mV), transfer_window_ns
       (row transfer_window, at least 10 ns), read_instant_us.
     - Open: transfer_short_mv 4.54 mV at ss_hot (1.95 ss_cold, 0.63 ff_hot, 0.43 tt), transfer_window_ns 0.28 ns at ss_cold; VOUT is never within 0.3 mV before COLSEL opens (signoff/pending).
   * - D2 row noise
     - One bias block feeds every column's load, gain stage and follower; its noise is common to
       the columns at both CDS samples: 38-44 of 91-104 uV at gain 5.
     - Serious
     - cells/colbias.spice: each column tracks VBN and VBPS during the gain stage's auto-zero
       and holds them on its own 2 pF and 3 pF from AZ's fall (before the clamp opens) past
       SAMPLE; the gain stage's 10 uA sink sits on the held VBN. The bias block's master and
       sinks are degenerated (75 kohm rppd) and its filters resized (cells/bias.spice).
     - noise: vin_row_g1_uv, vin_row_g5_uv (every term of the bias block, divider, IBIAS and
       VREF sources, every phase), row_ratio_g1 and _g5 (project rows row_noise_g1 and
       row_noise_g5, at most 0.2); kowgain.measure's row split tested in tests/test_measure.py.
     - Fixed: row_ratio_g1 0.103 and row_ratio_g5 0.079, both worst at ff_hot (vin_row_g1_uv 36.9, of which 36.6 in the bus slot, each column's own: mostly the bench's 100 ohm VREF source and the bus amplifier's bias); the rest of the rows met (memory 0.593 mV at ff_hot, F56; offset_dark 0.576 mV); the held follower gate costs 0.8 % of conversion gain (F53).
   * - D3 the drawn gain stage is square
     - 207 x 194 um: no column pitch can hold it.
     - Serious
     - The column drawn as a 20 um strip (the column's step).
     - The strip's configurations and its width (not built).
     - Open (signoff/pending sfbuf_drawn, cds_drawn).
   * - D4 bus amplifier dark level
     - A dark row reads 12.5-12.7 mV below VREF at ff_hot; 10.2-10.4 mV of it is the bus
       switches' charge on CO (B3).
     - Serious
     - Not fixed yet: no compensating charge or balanced switch has landed.
     - chain: dark_level_mv (project row dark_level, within 3 mV).
     - Open: dark_level_mv 26.5 mV at ff_hot (gain 5; 11.8 mV at gain 1), 7.9 tt, 5.5 ss_hot, 3.2 ss_cold (signoff/pending).
   * - D5 bench pixel dark drift
     - After its PMOS reset PD sits 27-30 mV above VDDA at ff_hot and leaks back 2.5-6.4 mV
       before SAMPLE: most of offset_dark's hot-corner sigma.
     - Serious
     - A reset that leaves PD below VDDA (moved to the group's step).
     - The offset bench's pixel share.
     - Fixed: see D5 under "Review of the group" below.
   * - D6 no column clamp
     - An over-range row pulls COL to about 0 V and drags every deselected pixel's PD (3.3 to
       2.2 V at gain 1, tt).
     - Serious
     - A clamp on COL (the column's step).
     - COL's lowest level and a deselected pixel's kept charge, at most 1 mV (not built).
     - Open (signoff/pending column_clamp).
   * - D7 logic glitches
     - The calibration logic's outputs are decoded combinationally from its cycle counter (B17).
     - Serious
     - Registered outputs (the column's step).
     - The logic bench checking that outputs change only after a clock edge (not built).
     - Open (signoff/pending logic_registered_outputs).
   * - D8 CI's CPU time
     - A clean-clone ``.ci/run`` took 392 CPU-minutes; the cal bench's cost sits in the 25 ns
       after each of its trials' logic edges, not in its length (F62).
     - Minor
     - The calibration's hold 20 clocks (10 us, the startup row's limit) and trials of 6 clocks
       (STEP to strobe 1.0 us against settle_g5's 0.70 us); the model bench's gain 1 at trim code
       16 only (the trim's record is ``make model-trim``); inl's scaling row stops at SAMPLE.
     - ``python3 -m kowgain.cpu_record --out DIR -- bash .ci/run`` on a clean clone.
     - Met: 196.7 CPU-minutes (2054 s wall on 8 cores, every fault) for the CI run of 811b4d8 against the 240 budget (197.2 for ea0d405); the 160 aim is open. The landed main's 392 were taken on a shared machine; the benches' own changes cut about 5 % of their CPU (F62-F64).

Review of the group
-------------------

The landed main (7da7982) was reviewed with the shared lines loaded as sixteen columns load them
(E1 to E3); the repair of the bench pixel's reset (D5) moved to this step. The IP's top is now
the group (cells/kowgain.spice). Figures are from the clean-clone CI run of 2c3d51b
(schematic, the gain stage from its extracted layout; the group bench with its 10 ns step) unless
a ``signoff sim`` run is named; the 4 ns runs of 11ab06f (tt, ss_hot, ff_hot) gave the same
figures within 0.011 mV and 0.007 us.

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 25 20 17

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that shows it
     - Status
   * - E1 slow power-up under sixteen holds
     - ss_cold, 15 more colbias cells on VBN and VBPS: the gain stage's auto-zero level within
       1 mV only at 11.8 us (VBNH 12.5 us), against 2.26 us for one column; the column
       unbiased for two rows (gain -0.36). Built here, the group from its ramp also showed VOS
       pulled to -0.42 V by the sixteen plates at AZ's first rise and back within 1 mV only at
       8.7 us at tt (F67).
     - Serious
     - cells/bias.spice: VBN and VBPS diodes at 30 uA (the columns' 16 x 5 pF slew in about
       1 us), the block's mirrors on an inner line VBPF; cells/colbias.spice: the holds track
       whenever the CDS window is shut (TRK = AZG or not SAMPLE), not only in AZ; VOS's
       follower at 20 uA (F67).
     - startup (the group from its supply ramp, phases low until 3 us): t_ready_us (row
       startup) and held_first_mv (project row held_lines, at most 1 mV at the first row's AZ
       fall).
     - Fixed: startup 4.24 us at ff_hot (3.73 tt, 3.34 ss_cold, 3.29 ss_hot), inside the 5 us
       aimed for; held_first_mv 0.0027 mV at ss_hot (0.0005 tt and ss_cold, 0.0003 ff_hot).
   * - E2 VOS kicked by sixteen plates
     - ss_cold, fifteen ideal copies of the feedback plate switched onto VOS: after a full-scale
       row VOS 0.774 V at AZ's fall (final 0.570), OUT starting 0.2 V high; the first row after
       power-up 0.17 V low.
     - Serious
     - VOS from a flipped voltage follower (cells/bias.spice) that sinks the plates' charge
       through 3 kohm (0.3 mA) and sources 20 uA, instead of 50 kohm and 2 pF.
     - startup: four gain-1 rows on every column (dark, dark, three times full scale, dark):
       first_row_mv, row_memory_mv (project rows first_row and row_memory, at most 0.6 mV) and
       out_start_mv (project row out_start, at most 1 mV over the sixteen columns).
     - Fixed: first_row_mv 0.010 mV at ff_hot (0.009 ss_hot, 0.005 ss_cold, 0.001 tt);
       row_memory_mv 0.006 mV at ff_hot (0.005 ss_hot, 0.002 ss_cold, 0.000 tt); out_start_mv
       0.0142 mV at ss_cold (0.0053 tt, 0.0034 ff_hot, 0.0032 ss_hot); VOS at each row's AZ
       fall the same within 0.035 mV.
   * - E3 the dark level's two causes
     - At ff_hot, gain 5: 26.46 mV, of which 15.99 mV was the column's part (the bench
       pixel's drift, D5) and about 10.5 mV the bus amplifier's; signoff/pending named the
       gain stage's settling.
     - Serious
     - The chain bench prints both parts at each gain: dark_col_mv_gG = (CS/CO)(S - VREF)
       after SAMPLE, dark_bus_mv_gG the rest; the pixel's reset fixed (D5).
     - chain: dark_col_mv_g1, _g5, dark_bus_mv_g1, _g5 beside dark_level_mv.
     - Open (signoff/pending dark_level): 13.9 mV at ff_hot, gain 5 (8.2 tt, 4.5 ss_hot, 3.3
       ss_cold); the bus amplifier's part 10.3 mV at ff_hot (5.3 to 7.4 elsewhere), the
       column's at most 3.6 mV (3.65 ff_hot gain 5, -3.58 ss_hot gain 1).
   * - E4 divider under sixteen inputs
     - Group at gain 5: TAP2 unsettled at comparator reset; code 8, 5.105 at ss_hot.
     - Serious
     - Divider units 20 x 30 um (393 ohm; F72).
     - cal_group: gain5_cal_group, cal_group_tap.
     - Fixed: 4.994 to 5.003, code 14; 11 samples 4.977 to 5.003.
   * - D5 bench pixel dark drift (from the column's step)
     - After its PMOS reset PD sat 27-30 mV above VDDA at ff_hot and leaked back 2.5-6.4 mV
       before SAMPLE: most of offset_dark's hot-corner sigma.
     - Serious
     - cells/pixel3t.spice: reset to the follower's drain behind a 1u/1u select PMOS, so PD
       resets 110-160 mV below VDDA.
     - offset: pixel_mv (the column's fall between the clamp's release and SAMPLE at the gain-1
       conversion) and rest_mv beside vos_mv; the sigma (offset_dark, project target
       offset_sigma_0p5mv).
     - Fixed: offset_dark sigma 0.467 mV at ss_hot over 20 samples (95 % upper bound 0.640;
       0.251 ff_hot, 0.226 ss_cold, 0.202 tt; ``signoff sim offset`` on fa8cb2a), so the
       target offset_sigma_0p5mv is met at every corner (0.576 mV at ff_hot before); pixel_mv
       at most 0.18 mV (ff_hot, mean 0.127, sd 0.022; CI run of 2c3d51b, the same sigmas). The ss_hot spread is in the
       column's sample node, not the pixel (F68).

Findings of this build
----------------------

Found while building the first cut and this step (block runs at tt unless said); none is hidden
by a figure above, and each stays open until a run shows it closed.

.. list-table::
   :header-rows: 1
   :widths: 8 30 30 32

   * - Finding
     - What was seen
     - Consequence
     - Status
   * - B1 cmpin ratio mismatch
     - The kit's MIM mismatch gives cmpin's half-LSB ratio a sigma of 0.031 % (12 scratch seeds
       of the comparator path), 0.09 % at 3 sigma against the 0.05 % line of the gain-after-trim
       budget; the OUT-side capacitor is held under 1 pF by the gain stage's load.
     - The 0.45 % budget becomes about 0.5 %, inside the 1 % limit.
     - Open against its budget line; gain5_cal, whose samples draw the capacitor mismatch, holds
       4.9868 to 5.0018 over 32 samples (CI run f3bc89c).
   * - B2 bus amplifier memory
     - 2.4 mV from one column to the next in a scratch run of the cell (the amplifier output
       reaches only about VREF - 20 mV in the 20 ns early phase).
     - 0.4 % FS between columns of different level; not seen by inl, which reads after a dark
       column each time.
     - Closed by C2 (the 110 ns reset): memory_mv 0.19 mV at ss_hot, 0.35 mV at ff_hot (chain,
       extracted gain stage).
   * - B3 dark offset mean
     - The dark output sits 3.7 to 10.9 mV below VREF over the corners (offset bench, nominal),
       mostly the bus switches' charge on CO.
     - Uses part of the output range; the offset row judges its sigma only.
     - Open.
   * - B4 margins of the bus amplifier
     - gm1 0.737 mS at ss_hot, 5 % over review R4's 0.7 mS; slew designed at 46 V/us (tail over
       Cc), not measured, about 42 V/us with the slow corner's MIM.
     - Little room at ss_hot.
     - Slew now measured (C5): 48 to 62 V/us in the auto-zero loop at beta 1, but 21.3 V/us
       (ss_hot) to 28.5 V/us (ff_hot) in the transfer configuration (stab_ctia slew_vus), under
       the architecture's 40 V/us line; the 80 ns transfer still completes (memory and function
       met). Open against its budget line.
   * - B5 gain stage beta below the capacitor ratio
     - beta_g5 0.114 against 1/6: the input device's gate-drain capacitance, multiplied by its
       gain into the cascode, adds about 1.6 pF on G at low frequency.
     - 1/(A0 beta) 0.1-0.15 %, inside the 0.2 % budget; trimmed by the calibration.
     - Accepted (R7 row figures).
   * - B6 bench-only DC paths
     - stab_gs, stab_ctia and noise give the capacitively fed nodes (G; INM and BUS) a DC point
       with 100 Gohm or 1 Gohm bench resistors and DC sources, and stab_gs loads OUT with a
       transistor copy of the follower and the cmpin capacitor rather than the cells.
     - Measurement fixtures, not part of the IP; their corners sit far below the AC sweeps.
     - Accepted; stab_gs now loads OUT with the real sfbuf (with its cds cell) and cmpin cells
       (C5). The noise bench's G path is 10 Gohm since the gain stage was drawn (F21).
   * - B7 bias noise (noise bench's worker)
     - With per-device terms the bias block was the largest front-end term: 152 uV of the
       gain-1 noise at tt, 167 at ff_hot (VBN's 50 kohm filter on under 1 pF; VBPS unfiltered).
     - Hidden by the first cut's subtractions.
     - Reduced: 2 pF on VBN and VBPS behind 5 kohm, 1 pF on IBGS and IBCT: 93 uV at tt, 105 uV at
       ff_hot (F19); 10 pF gave 60 and 68 uV but held the first row's start-up back (F34).
   * - B8 bus reset counted twice
     - The bus reset switch XSRB's noise sits inside CA's held voltage (54-66 uV of ctia_ca at
       gain 1 in the first cut) and again in the kT(CO + C_bus)/CO^2 term; C_bus is taken
       without the selected CS (COLSEL closes after the reset).
     - The estimate is high by up to that much.
     - Open (the estimate says so).
   * - B9 the held state of the estimate
     - The bus is released 10 ns before the auto-zero ends (C2's sequence), while the noise
       bench reads CA's held voltage with BUS still on its reset. A scratch estimate with BUS
       floating (the bus amplifier's worker, build/busamp) gave 245 + 32 uV (CA, bus reset) at
       tt against the bench's 217 + 77 uV.
     - Two estimates within about 5 % of each other at tt.
     - Open; the bench's method stands.
   * - B10 correlations left out
     - The two CDS samples, and the auto-zero and the transfer, are summed as uncorrelated from
       10 kHz up; the clamp and sample terms come out under the textbook kT/C (23.6 and 36.5 uV
       against about 31 and 53 uV at tt) because the follower's output is no AC ground over the
       switches' bandwidth (its rest sits in the sfbuf term).
     - Flicker noise below about 100 kHz is overstated.
     - Accepted; an estimate, printed as one.
   * - B11 trim not quite monotonic after extraction
     - Extracted bit weights on G 2.97, 4.80, 9.54, 18.98 and 35.64 fF: bits 0-3 sum 0.65 fF
       (0.3 u, about 0.1 % of the gain-5 value) above bit 4 (F22).
     - A missing code near mid-scale; cal at tt still trims to 4.9992.
     - Fixed: every bit drawn from the same unit u with the same wiring (bit 4 as 16 u in a trim
       array above the main units; F42): extracted weights 2.43, 4.82, 9.56, 19.05 and 38.07 fF,
       every carry 1.00 to 1.12 u; `signoff sim signoff/drift/kowgain_drift.toml gain_read
       --corner tt --samples 0 --at trim=N`, all 32 codes, extracted: every step lowers the gain
       by 0.305 to 0.358 % (15 to 16: -0.31 %, before +0.09 %); `signoff run
       signoff/gainstage.toml` SIGNOFF PASS. cal at ff_hot, 8 samples, extracted: 4.9931 to
       5.0127, inside the 0.3 % stretch.
   * - B12 gain error before calibration after extraction
     - cal.err_precal_pct -0.34 % at tt on the extracted gain stage against -0.06 % on the
       schematic (trim code 14 against 16), about -0.16 % of it the top plate's fringe. With the
       trim array (B11) -0.68 % at tt, extracted, nominal: 16 small units weigh 2.4 fF more than
       the main unit bit 4 was; calibration ends on code 14 (4.9987).
     - Inside the +-5 % trim range.
     - Accepted (cal at tt, `signoff sim ... cal --corner tt --samples 0`, both views). The CI
       run of a117dab: gain5_precal -0.37 to -0.23 % over 32 samples; gain5_cal 4.973 to 5.005,
       20 of 32 outside the 0.3 % stretch (4.9868 to 5.0018 on the first cut's schematic): the
       locked 1 % row met, the stretch missed, worst at ff_hot (B11's missing code a suspect, not
       shown). The CI run of 0dc4fe0, with the trim array: gain5_precal -0.82 to -0.52 % over 32
       samples; gain5_cal 4.984 to 5.013, 1 of 32 outside the 0.3 % stretch (tt sample 3,
       4.9839 at code 15; one code lower moves the gain about 0.31 % up, nearer 5.00, by B11's
       steps, not run: the rounding of B15).
   * - B13 stab_gs's gain-mode output on the extraction
     - stab_gs reads its gain-mode output at 0.62 V on the extraction against 0.51 V on the
       schematic at tt: G balances a 1.24 pA residual on the 100 Gohm bench path; splitting G with
       0 V sources in a scratch copy moved it to 0.504 V.
     - A bench operating point, not the IP's (after AZ OUT starts at VOS).
     - Open.
   * - B14 memory at the hot crossings
     - `make crossings`: memory_mv 0.634 mV at sf_hot_3v6, 0.620 at ff_hot_3v0, 0.619 at
       ss_hot_bcs, 0.612 at ff_hot_wcs (nominal), against the project's 0.6 mV row; 0.582 mV at ff_hot, the worst
       locked corner. With the trim array (B11), chain alone on commit 219d994 (nominal
       ``signoff sim`` runs): 0.634, 0.614, 0.622 and 0.612 mV at the same crossings; 0.584 mV at
       ff_hot in the CI run of 219d994.
     - 2 to 6 % over the row at corners the locked set does not run.
     - Open (signoff/pending crossing_memory; doc/crossings.md).
   * - B15 the mean of two offset codes is one code coarse
     - The logic bench (command bench logic): with the comparator's offset e (up to 4 codes at 3
       sigma), the passes end on floor(v + e) and floor(v - e), so an odd sum leaves the ideal
       code v anywhere in one LSB: 292 of the 1515 cases inside the capture range end one code
       from the ideal rounded code (worst 1.00 LSB, 0.305 % of gain). No logic can do better on
       two such codes; the RTL's rounded mean is the best choice.
     - The architecture's gain-after-trim budget line "rounded step 0.16 %" is 0.31 % for the
       logic's share: the 1 % row holds, the 0.3 % stretch can't be guaranteed.
     - Open (signoff/pending cal_round_one_lsb); a comparator offset well under half an LSB
       (an auto-zeroed preamplifier) or a finer trim would close it.
   * - B16 the capture range shrinks with the offset
     - A pass that ends on code 0 or 31 cancels no offset: at +-3 sigma the calibration ends
       within one code of the ideal only for mid-code errors of -3.9 to +3.4 % (at +-2 sigma
       -4.3 to +3.9 %), not the trim's +-5 %; 97 cases of the logic bench lie outside, the worst
       2.5 LSB off.
     - The measured error before calibration (gain5_precal, -0.37 to -0.23 %) lies well inside.
     - Open (signoff/pending cal_capture_range).
   * - B17 the logic's outputs are decoded from its state
     - rtl/kowgain_cal.sv decodes strobe_l, crst_l, az_l and the rest combinationally from its
       state registers; a decode glitch at a state change reaches the shifters.
     - No run here shows whether such a glitch reaches the analog side (the cal bench's logic
       runs in Icarus with zero-delay outputs); the flow's timing (flow bench) is met.
     - Open; registered outputs from the next state would keep the boundary's timing.
   * - B18 rstl_n has no synchroniser
     - The reset's release is timed as recovery and removal against the input's budget in
       flow/constraint.sdc; an asynchronous release near a clock edge could start the hold one
       clock late.
     - One clock of 32 in the start-up hold; the calibration is not disturbed.
     - Accepted.
   * - B19 signoff labels the transistor rows "schematic"
     - spec/values.csv and table.md give every transistor row the netlist "schematic", though
       every bench with the gain stage simulates its extraction (the run folders' cells.spice).
     - The datasheet and the README name the view from each run's netlist instead.
     - Accepted (the label summarises the run; the run folders hold what was simulated).
   * - B20 the gain stage's output still settling when the clamp opens
     - The model bench's block runs: at 2.4 us OUT is still 2.3 to 2.7 mV from its settled
       level (ss_hot, ff_hot); CDS keeps it in the dark offset: the cds offset at S from -1.9 mV
       (ss_cold) to +5.7 mV (ff_hot), the bus amplifier's output offset 5.7 to 10.8 mV.
     - 0.2 us from the end of the auto-zero to the clamp's release is short; the offset is
       common to the columns (offset_dark's sigma is the row).
     - Open.
   * - B21 the trim's bits not binary on the extraction
     - The model bench fits one weight a bit (codes 0, 1, 2, 4, 8, 16, 31): at gain 5 bit 4 weighs
       0.25 to 0.37e-3 (in 1/G) less than 16 times the per-code slope, bits 0 to 3 more (B11).
       A straight-line fit missed code 16 by 0.17 % at ff_hot (F38).
     - The calibration's step is uneven at the carries.
     - See B11.
   * - B22 the dynamic range's margin at ff_hot
     - model.dr_g1_db 66.65 dB at ff_hot against the 66 dB row: 0.65 dB, the bus amplifier's CA
       (262 uV) and amplifier (174 uV) terms the largest.
     - A 7 % rise of the gain-1 noise at ff_hot would miss the row.
     - Open (signoff/pending noise_g1_320uv).
