# Crossings of the specification's ranges

The locked corners (tt, ss_cold, ss_hot, ff_hot) pair slow devices with low supply and fast
devices with high supply. Before the corners count as closed, each block's shortest bench ran
once, outside CI, at the crossings that the specification's ranges allow. The runs come from
`make crossings`: `signoff sim signoff/crossings/kowgain_crossings.toml BENCH --corner NAME`,
whose configuration includes the project's own (signoff/kowgain.toml: cells, benches, rows) and
adds these corners. Every figure here is from the schematic unless the row says "extracted",
nominal (no mismatch samples), from the run named in the table; logs in build/crossings/ (not
committed).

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
