# Crossings of the specification's ranges

The locked corners (tt, ss_cold, ss_hot, ff_hot) pair slow devices with low supply and fast
devices with high supply. Before the corners count as closed, each block's shortest bench ran
once, outside CI, at the crossings that the specification's ranges allow. The runs come from
`make crossings`: `signoff sim signoff/crossings/kowgain_crossings.toml BENCH --corner NAME`,
whose configuration includes the project's own (signoff/kowgain.toml: cells, benches, rows) and
adds these corners. Every figure here is from the schematic of every block but the gain stage,
which is simulated from its extracted layout, nominal (`--samples 0`), from `make crossings` on
commit a117dab with the Makefile's crossings target of the next commit (the same cells and
benches); logs in build/crossings/ (not committed).

| crossing | devices | VDDA | temp | VDDD | res, cap, hbt | what it stresses |
|---|---|---|---|---|---|---|
| sf_cold_3v0 | sf | 3.0 V | -20 C | 1.32 V | typical | shifters: strong logic against a weak analog side; comparator, SR latch, switches |
| sf_hot_3v6 | sf | 3.6 V | 85 C | 1.08 V | typical | lsup's worst fight (weak NMOS pull-down at 1.08 V against fast PMOS at 3.6 V) |
| fs_cold_3v0 | fs | 3.0 V | -20 C | 1.32 V | typical | lsdown's hv PMOS, the NMOS-only switches |
| fs_hot_3v6 | fs | 3.6 V | 85 C | 1.08 V | typical | leakage of NMOS switches, the comparator's preamp |
| ff_hot_3v0 | ff | 3.0 V | 85 C | 1.08 V | bcs | fast and hot at low supply: headroom with fast thresholds, leakage |
| ss_cold_3v6 | ss | 3.6 V | -20 C | 1.32 V | wcs | slow and cold at high supply |
| ss_hot_bcs | ss | 3.0 V | 85 C | 1.08 V | bcs | passives against transistors: low R and C with slow devices |
| ff_hot_wcs | ff | 3.6 V | 85 C | 1.32 V | wcs | passives against transistors: high R and C with fast devices |

Shortest benches: cmp_path (benches/cmp_path.sp: cmpin, comparator with its SR latch, lsup,
lsdown, divider; 8 decisions 1 % and 2 % either side of the threshold, straight and swapped) for
the comparator and the shifters; offset (one dark row) and chain (both gains, the measured column
after an over-range one) for the switches and the whole chain; stab_gs, stab_ctia, startup and
settle for the two amplifiers. At the four shifter crossings the amplifiers' own benches are not
run (their devices are both slow or both fast at the locked corners); at the four others every
short bench is run.

## Comparator path (cmp_path)

Run on the committed cells of the comparator path (cmpin, comparator, lsup, lsdown, divider),
which did not change after these runs.

| crossing | cmp_errors (of 8) | CMP_L high / low (V) | lsup delay (ns) | strobe to CMP_L (ns) |
|---|---|---|---|---|
| tt (reference) | 0 | 1.2 / 0.00 | 1.52 | 2.19 |
| sf_cold_3v0 | 0 | 1.32 / 0.00 | 1.32 | 1.98 |
| sf_hot_3v6 | 0 | 1.08 / 0.00 | 2.06 | 2.77 |
| fs_cold_3v0 | 0 | 1.32 / 0.00 | 1.04 | 1.71 |
| fs_hot_3v6 | 0 | 1.08 / 0.00 | 1.72 | 2.45 |
| ff_hot_3v0 | 0 | 1.08 / 0.00 | 1.45 | 2.20 |
| ss_cold_3v6 | 0 | 1.32 / 0.00 | 1.53 | 2.18 |
| ss_hot_bcs | 0 | 1.08 / 0.00 | 2.11 | 3.09 |
| ff_hot_wcs | 0 | 1.32 / 0.00 | 0.91 | 1.53 |

The first cmp_path run at tt with steps 0.4 % either side of the nominal threshold decided both
-0.4 % trials wrong: the bench's own threshold lies about 0.4 % low (TAP10 sits 0.27 % low with
the divider's 33 uA in VREF's 100 ohm). The bench now resolves 1 % (about 3 LSB); the
calibration's resolution is judged by the cal bench (gain5_cal), not here.

## The amplifiers and the chain

| crossing | stab_gs pm (deg) | stab_ctia pm (deg) | slew (V/us) | startup (us) | settle_g5 (us) | offset vos (mV), col drift (mV) | function (%) | memory (mV) |
|---|---|---|---|---|---|---|---|---|
| sf_cold_3v0 | not run | not run | not run | not run | not run | 3.52, 0.001 | 0.545 | 0.434 |
| sf_hot_3v6 | not run | not run | not run | not run | not run | 8.42, 1.797 | 1.618 | **0.634** |
| fs_cold_3v0 | not run | not run | not run | not run | not run | 4.65, 0.002 | 0.686 | 0.404 |
| fs_hot_3v6 | not run | not run | not run | not run | not run | 8.70, 0.433 | 1.759 | 0.583 |
| ff_hot_3v0 | 93.5 | 66.3 | 28.3 | 3.28 | 0.582 | 8.36, 3.599 | 1.692 | **0.620** |
| ss_cold_3v6 | 92.6 | 84.7 | 25.6 | 3.42 | 0.614 | 5.44, 0.006 | 0.681 | 0.424 |
| ss_hot_bcs | 96.4 | 64.2 | 27.5 | 3.12 | 0.601 | 2.51, 0.236 | 0.469 | **0.619** |
| ff_hot_wcs | 92.8 | 78.6 | 22.4 | 3.54 | 0.662 | 12.86, 4.349 | 2.308 | **0.612** |

Limits, for reading: pm at least 60 deg, startup at most 10 us, settle_g5 at most 2 us,
function at most 10 % (5 % at tt), memory at most 0.6 mV (the project's own row); the offset
row judges a sigma over samples, which these nominal runs do not give (the dark level and the
column's drift between clamp and SAMPLE are printed instead).

What the crossings found:

- The comparator path, the SR latch and both shifters decided every trial right at every
  crossing, VDDD 1.08 V against VDDA 3.6 V included.
- Both amplifiers keep their phase margin, start within 3.6 us and settle within 0.7 us.
- memory misses its 0.6 mV by 2 to 6 % at four hot crossings (sf_hot_3v6 0.634 mV, ff_hot_3v0
  0.620, ss_hot_bcs 0.619, ff_hot_wcs 0.612); at the locked corners it is met with 0.582 mV at
  ff_hot. After the gain stage's trim array (review B11), the chain bench alone at these four
  crossings on commit 219d994 (`signoff sim signoff/crossings/kowgain_crossings.toml chain
  --corner C --samples 0 --out build/crossings_memory/C`, nominal, extracted gain stage) reads
  0.634 mV at sf_hot_3v6, 0.614 ff_hot_3v0, 0.622 ss_hot_bcs, 0.612 ff_hot_wcs; the locked
  corners' worst is 0.584 mV at ff_hot (CI run of 219d994); the other benches of the table were
  not rerun. These stand on signoff/pending (crossing_memory) until the bus amplifier's reset
  gains margin.
- The first run of the crossings (with 10 pF bias filters) failed at ss_cold_3v6: function
  10.4 %, the gain stage's output starting at 0.05 V, offset sigma 1.40 mV over 20 samples.
  The bias was too slow for the first row after the supply ramp (doc/failures.md F34); with
  2 pF filters the same crossing reads 0.68 % and 0.424 mV.
- The photodiode's dark drift between clamp and SAMPLE reaches 3.6 to 4.3 mV at ff and 85 C
  (ff_hot_3v0, ff_hot_wcs), the pixel's own leakage (doc/failures.md F33); its spread over
  samples is offset_dark's main part at the hot corners.
