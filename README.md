# Kowgain

Kowgain is a column readout IP for a machine-vision image sensor on IHP SG13G2 (3.3 V sg13_hv
devices, VDDA 3.0 to 3.6 V, logic 1.08 to 1.32 V, -20 to 85 C). It reads one pixel column at a
gain of 1 or 5 through an auto-zeroed, switched-MIM in-column gain stage, a source-follower
buffer and capacitor-coupled correlated double sampling, and transfers it onto a 16-column bus
with a charge-dump transimpedance amplifier (CTIA). At power-up an on-chip SAR calibration trims
the high gain to 5.00 with a 5-bit feedback trim. The requirements are in the specification
(shared with the project as specification.md; the locked limits are signoff/kowgain.limits.toml).

This step closes the corners of the first cut on transistors and draws the gain stage: every
block of the architecture as a hand-written subcircuit, the bus amplifier's reset and noise
repaired after the review of the first cut (doc/design_review.rst, C1 to C6), the noise estimate
rebuilt from per-device .noise at each sampling phase, the gain stage drawn with gdstk
(layout/gainstage.py) and simulated from its extraction in every bench, the calibration logic,
one plain ngspice deck for each transistor row, and `signoff run` as CI on two configurations
(signoff/kowgain.toml of kind models, signoff/gainstage.toml of kind analog). The real-number
model, the logic's own bench and flow, and their two planted faults are the next step
(signoff/pending).

## Block diagram

```
 bench            column (cells/column.spice)                                      bus (cells/kowgain.spice)
 PD C+I -> pixel3t -> COL -> calmux -> CB -||Cin||- G -[gainstage]- OUT -> sfbuf -> cds -> BUS -> ctia -> VOUT
           colload                 ^           ||Cf + X + trim||  |                  15 more cds on BUS
                     divider ------+ TAP2 / VSS  AZ: G <-> OUT    +-> cmpin -> comparator -> lsdown -> CMP_L
                     (rppd, VREF)  TAP10 ------------------------------^   phasemux <- lsup x12 <- *_L (logic)
                     bias (IBIAS 10 uA -> VBN, VBNC, VBPS, VOS, 10 uA to the gain stage, CTIA, comparator)
 rtl/kowgain_cal.sv: power-up calibration (hold 16 us, two 5-trial SAR passes, the second swapped; trim = mean)
```

Blocks, one file each in cells/: pixel3t (bench pixel), colload, bias, calmux, gainstage, sfbuf,
cds, ctia, divider, cmpin, comparator, lsup, lsdown, phasemux; parents column.spice and
kowgain.spice are .included by the decks. Sizes come from the gm/ID tables (`make gmid`, Python
in kowgain/gmid.py); the reason for each size stands beside the device.

## Results at the worst corner

The figures below come from the whole CI run (`bash .ci/run`, that is `make test`, with an empty
HOME) of commit a117dab in a clean clone on 2026-12-23, on 8 cores: 1586 s wall for `make test`
(the crossings' runs shared the machine at low priority during it). Each row shows its worst
corner over tt, ss_cold, ss_hot and ff_hot (and over the mismatch samples where the row takes
them; a sigma's 95 % upper bound from its 20 samples is 1.37 times it); the table was made by `python3 -m kowgain.readme_table` from
that run's build/signoff/kowgain/spec/values.csv. "schematic" in the last column means the
schematic of every block but the gain stage, which every bench simulates from its extracted
layout (signoff/kowgain.toml's [[cell]] gainstage). noise_g5 is an estimate (ngspice has no
periodic noise analysis). Rows with no figure stand on signoff/pending (their benches are the
next step); the run ended SIGNOFF OPEN on signoff/kowgain.toml and SIGNOFF PASS on
signoff/gainstage.toml (DRC, LVS and pm_gainstage on the extracted layout).

| row | limit | figure at the worst corner | corner | from |
|---|---|---|---|---|
| inl_g1 | <= 0.5 % FS | 0.0608 | ss_hot | schematic |
| gain5_cal | >= 4.95 and <= 5.05 V/V | 4.973 to 5.005 (32 runs) | ff_hot, ss_cold, ss_hot, tt | schematic |
| gain5_cal_stretch | >= 4.985 and <= 5.015 (stretch) V/V | 4.973 to 5.005 (32 runs) | ff_hot, ss_cold, ss_hot, tt | schematic |
| gain5_precal | printed only (stretch) % | -0.3698 to -0.2309 (32 runs) | ff_hot, ss_cold, ss_hot, tt | schematic |
| noise_g5 | <= 300 uV rms | 103.3 | ff_hot | schematic |
| dr_g1 | >= 66 dB | no figure in this run | - | - |
| dr_g1_stretch | >= 72 (stretch) dB | no figure in this run | - | - |
| offset_dark | sigma <= 1 mV | 0.5382 (sigma of 20 samples) | ss_hot | schematic |
| settle_g5 | <= 2 us | 0.6961 | ss_hot | schematic |
| supply | <= 0.75 mA | 0.5689 | tt | schematic |
| pm_gainstage | >= 60 deg | 91.18 | ff_hot | schematic |
| pm_ctia | >= 60 deg | 66.99 | ff_hot | schematic |
| startup | <= 10 us | 3.383 | ff_hot | schematic |
| function_tt | <= 5 % | 0.9865 | tt | schematic |
| function | <= 10 % | 2.544 | ff_hot | schematic |
| model_agree | <= 0.5 % | no figure in this run | - | - |
| logic_bench | <= 0 count | no figure in this run | - | - |
| logic_reset | <= 0 count | no figure in this run | - | - |
| flow_setup | >= 0 ns | no figure in this run | - | - |
| flow_hold | >= 0 ns | no figure in this run | - | - |
| flow_route | <= 0 count | no figure in this run | - | - |
| memory | <= 0.6 mV | 0.582 | ff_hot | schematic |

Outside the table (same CI run unless named):

- Gain-1 noise (the noise bench's estimate, printed by its post script, which the model's
  dr_g1 will take up): 372 uV at ff_hot (66.7 dB over 0.8 V), 324 ss_hot, 319 tt, 279 ss_cold;
  the review's 320 uV target is open at ss_hot and ff_hot (signoff/pending, doc/failures.md
  F19, F24, F31 to F34). offset_dark's sigma is 0.538 mV at ss_hot (95 % bound 0.74 mV), over
  the review's 0.5 mV target there (0.419 at ff_hot). memory meets its 0.6 mV at every corner,
  0.582 mV at ff_hot.
- The bus amplifier's slew in its transfer configuration (stab_ctia slew_vus): 21.3 V/us at
  ss_hot to 28.5 V/us at ff_hot, under the architecture's 40 V/us line; the 80 ns transfer
  still completes (function and memory rows).
- The drawn gain stage (layout/gainstage.py, `make layout`; picture doc/gainstage_layout.png):
  207.3 x 194.5 um = 40,309 um2 (signoff's gainstage.area_um2); 147.3 fF of wiring capacitance
  on G from `signoff extract signoff/gainstage.toml gainstage` (48.0 fF to CB, 31.4 to XF, 16.0
  to FB, the top plate's fringe, about 2.3 % of each capacitor, 42.8 fF to VSS). The gain-5 error
  before calibration (cal.err_precal_pct at mid-code): -0.342 % on the extracted gain stage
  against -0.059 % on its schematic at tt, nominal (`signoff sim signoff/kowgain.toml cal
  --corner tt --samples 0`, with and without `--schematic`, run before the bus amplifier's
  repair); -0.37 to -0.23 % over the CI run's 32 samples (extracted). About -0.16 % of the
  difference is the top plate's fringe onto the bottom plates.
- The crossings of the specification's ranges, run outside CI: doc/crossings.md.

## Commands

Two commands do all the set-up on a fresh machine of the project's kind (ngspice, Icarus,
Verilator, the IHP SG13G2 kit under PDK_ROOT, and `signoff` on PATH):

- `make` runs the main job: `signoff run signoff/kowgain.toml`, with its table.
- `make test` runs the measurement tests (pytest in a venv under build/), the RTL lint
  (`verilator --lint-only -Wall`, `iverilog -g2012`) and `signoff run` on every configuration
  in signoff/. This is what CI (.ci/run) calls.

Other targets: `make gmid` (gm/ID tables in build/gmid/), `make rtl` (the logic compiled for
ngspice's d_cosim, used by benches/cal.sp), `make layout` (the gain stage's GDS,
build/gds/gainstage.gds, from layout/gainstage.py in a venv with gdstk and the kit's PCells),
`make layout-png` (doc/gainstage_layout.png, generated from that GDS), `make crossings` (each
block's shortest bench at the crossings of the specification's ranges, outside CI; logs in
build/crossings/).

`signoff` is the project's sign-off tool and the project needs it: it runs the benches at the
corners of the locked limits, with mismatch samples where a row asks, and judges every figure.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on signoff/pending, which `make test` prints.

## Layout of the project

- cells/: the blocks (SPICE subcircuits) and their parents.
- benches/: one plain ngspice deck per transistor row (chain, inl, noise, offset, settle,
  supply, stab_gs, stab_ctia, startup, cal), cmp_path (the comparator path's short bench for
  the crossings), row.inc (the readout row they share),
  ip_at_rest.inc (the IP with its logic side at rest, used by row.inc, noise and startup) and
  pixel_on_col.inc (the pixel and its photodiode, used by chain, inl, offset and supply).
- rtl/kowgain_cal.sv: the calibration logic (synthesisable SystemVerilog).
- kowgain/: gm/ID tables (gmid.py), the measurements the decks can't make (measure.py:
  endpoint INL, CDS difference, settling, the noise estimate from per-device .noise) and the
  README's table (readme_table.py), with tests in tests/ on inputs in tests/cases/.
- layout/: the gain stage's layout script (gdstk with the kit's PCells) and its picture's script.
- signoff/: the configurations (kowgain.toml, kind models; gainstage.toml, kind analog, the
  drawn gain stage), the locked limits' copies, the pending list, and crossings/ (the crossing
  corners, outside CI).
- tests/faults/: planted faults, patches that signoff applies to a copy (the CDS clamp driven by
  SAMPLE; a trim unit wired to the wrong bit).
- doc/design_review.rst: the review table; doc/failures.md: design failures met;
  doc/crossings.md: the crossings' runs.

![The drawn gain stage](doc/gainstage_layout.png)

doc/gainstage_layout.png is generated by `make layout-png` from build/gds/gainstage.gds.

## References

- Z. Zhou, S. E. Kemeny, B. Pain, R. C. Gee, E. R. Fossum, "A CMOS active pixel image sensor
  with amplification and reduced fixed pattern noise", sec. II (Design and operation): the
  auto-biased in-column gain stage with switched capacitive feedback, the a.c.-coupled sampling
  capacitor clamped to Vref, and the charge-dump CTIA with its auto-zero capacitor CA.
- S.-H. Jo, M. Bae, J. Jung, P. Choi, J.-K. Shin, "Dual sampling-based CMOS active pixel sensor
  with a novel correlated double sampling circuit", sec. 2 (Circuit design) and 2.1
  (Operational principle): capacitor-coupled CDS with a clamp to a reference.
