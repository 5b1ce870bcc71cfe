# Kowgain

Kowgain is a column readout IP for a machine-vision image sensor on IHP SG13G2 (3.3 V sg13_hv
devices, VDDA 3.0 to 3.6 V, logic 1.08 to 1.32 V, -20 to 85 C). It reads one pixel column at a
gain of 1 or 5 through an auto-zeroed, switched-MIM in-column gain stage, a source-follower
buffer and capacitor-coupled correlated double sampling, and transfers it onto a 16-column bus
with a charge-dump transimpedance amplifier (CTIA). At power-up an on-chip SAR calibration trims
the high gain to 5.00 with a 5-bit feedback trim. The requirements are in the specification
(shared with the project as specification.md; the locked limits are signoff/kowgain.limits.toml).

This is the first cut on transistors at the typical corner: every block of the architecture as
a hand-written subcircuit, the calibration logic, one plain ngspice deck for each transistor row,
and `signoff run` as CI. Nothing is drawn yet; the model, the logic's own bench and flow, and the
planted faults are later steps (signoff/pending).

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

## Results at the typical corner

The figures below are from the schematic (no layout is drawn yet), at tt (3.3 V, 27 C), from
the whole CI run (`bash .ci/run`, that is `make test`, with an empty HOME) of commit f3bc89c in a
clean clone on 2026-12-22, on 8 cores: 847 s wall for the whole run. noise_g5 is an estimate:
the noise bench's sum of .noise and kT/C terms (ngspice has no periodic noise analysis). The
table was made by `python3 -m kowgain.readme_table` from that run's
build/signoff/kowgain/spec/values.csv. Rows with no figure stand on signoff/pending (their
benches are later steps); the run ended SIGNOFF OPEN.

| row | limit | figure at tt | from |
|---|---|---|---|
| inl_g1 | <= 0.5 % FS | 0.0062 | schematic |
| gain5_cal | >= 4.95 and <= 5.05 V/V | 4.994 to 5.001 (8 samples) | schematic |
| gain5_cal_stretch | >= 4.985 and <= 5.015 (stretch) V/V | 4.994 to 5.001 (8 samples) | schematic |
| gain5_precal | printed only (stretch) % | -0.1195 to 0.01109 (8 samples) | schematic |
| noise_g5 | <= 300 uV rms | 167.9 | schematic |
| dr_g1 | >= 66 dB | no figure at tt in this run | - |
| dr_g1_stretch | >= 72 (stretch) dB | no figure at tt in this run | - |
| offset_dark | sigma <= 1 mV | 0.3621 (sigma of 20 samples) | schematic |
| settle_g5 | <= 2 us | 0.5288 | schematic |
| supply | <= 0.75 mA | 0.4418 | schematic |
| pm_gainstage | >= 60 deg | 101.1 | schematic |
| pm_ctia | >= 60 deg | 74.54 | schematic |
| startup | <= 10 us | 3.331 | schematic |
| function_tt | <= 5 % | 2.528 | schematic |
| function | <= 10 % | 2.528 | schematic |
| model_agree | <= 0.5 % | no figure at tt in this run | - |
| logic_bench | <= 0 count | no figure at tt in this run | - |
| logic_reset | <= 0 count | no figure at tt in this run | - |
| flow_setup | >= 0 ns | no figure at tt in this run | - |
| flow_hold | >= 0 ns | no figure at tt in this run | - |
| flow_route | <= 0 count | no figure at tt in this run | - |

At the other corners of the same run (ss_cold, ss_hot, ff_hot; worst first): inl_g1 0.0186 % FS
(ff_hot); gain5_cal 4.9868 to 5.0018 over 32 samples; noise_g5 205 uV (ss_hot); offset_dark
sigma 0.741 mV (ff_hot); settle_g5 0.627 us (ss_hot); pm_gainstage 98.5 deg and pm_ctia 67.0 deg
(ff_hot); startup 3.37 us (ff_hot); function 3.33 % (ss_hot). The noise bench's gain-1 terms sum
to 375 uV at tt (66.6 dB over 0.8 V), the figure the model's dynamic-range row will take up.

## Commands

Two commands do all the set-up on a fresh machine of the project's kind (ngspice, Icarus,
Verilator, the IHP SG13G2 kit under PDK_ROOT, and `signoff` on PATH):

- `make` runs the main job: `signoff run signoff/kowgain.toml`, with its table.
- `make test` runs the measurement tests (pytest in a venv under build/), the RTL lint
  (`verilator --lint-only -Wall`, `iverilog -g2012`) and `signoff run` on every configuration
  in signoff/. This is what CI (.ci/run) calls.

Other targets: `make gmid` (gm/ID tables in build/gmid/), `make rtl` (the logic compiled for
ngspice's d_cosim, used by benches/cal.sp).

`signoff` is the project's sign-off tool and the project needs it: it runs the benches at the
corners of the locked limits, with mismatch samples where a row asks, and judges every figure.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on signoff/pending, which `make test` prints.

## Layout of the project

- cells/: the blocks (SPICE subcircuits) and their parents.
- benches/: one plain ngspice deck per transistor row (chain, inl, noise, offset, settle,
  supply, stab_gs, stab_ctia, startup, cal), row.inc (the readout row they share),
  ip_at_rest.inc (the IP with its logic side at rest, used by row.inc, noise and startup) and
  pixel_on_col.inc (the pixel and its photodiode, used by chain, inl, offset and supply).
- rtl/kowgain_cal.sv: the calibration logic (synthesisable SystemVerilog).
- kowgain/: gm/ID tables (gmid.py) and the measurements the decks can't make (measure.py:
  endpoint INL, CDS difference, settling, noise sum), with tests in tests/ on inputs in
  tests/cases/.
- signoff/: the configuration, the locked limits' copy, and the pending list.
- doc/design_review.rst: the review table; doc/failures.md: design failures met.

## References

- Z. Zhou, S. E. Kemeny, B. Pain, R. C. Gee, E. R. Fossum, "A CMOS active pixel image sensor
  with amplification and reduced fixed pattern noise", sec. II (Design and operation): the
  auto-biased in-column gain stage with switched capacitive feedback, the a.c.-coupled sampling
  capacitor clamped to Vref, and the charge-dump CTIA with its auto-zero capacitor CA.
- S.-H. Jo, M. Bae, J. Jung, P. Choi, J.-K. Shin, "Dual sampling-based CMOS active pixel sensor
  with a novel correlated double sampling circuit", sec. 2 (Circuit design) and 2.1
  (Operational principle): capacitor-coupled CDS with a clamp to a reference.
