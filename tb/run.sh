#!/usr/bin/env bash
# tb/run.sh: the calibration logic's command bench "logic" (signoff/kowgain.toml).
# Compiles from source with Icarus (iverilog -g2012) into the run folder ($SIGNOFF_DIR, or
# build/logic by hand) and runs, one after the other:
#   tb/kowgain_cal_tb.sv        self-checking bench with the gain stage and comparator models in
#                               the loop: prints failures = N (failing cases listed in
#                               logic_failures.txt) and the sweep's other figures
#   tb/kowgain_cal_reset_tb.sv  reset test: prints reset_unknowns = N
# Exits non-zero when a compile or a simulation fails or a figure is missing.
set -euo pipefail
cd "$(dirname "$0")/.."
OUT="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$OUT"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic: $tool is missing" >&2; exit 1; }
done
RTL=rtl/kowgain_cal.sv
MODELS="model/gainstage_model.sv model/comparator_model.sv"

iverilog -g2012 -Wall -o "$OUT/kowgain_cal_tb.vvp" -s kowgain_cal_tb \
  $RTL $MODELS tb/kowgain_cal_tb.sv > "$OUT/compile_bench.log" 2>&1 || {
  cat "$OUT/compile_bench.log" >&2; echo "logic: the bench does not compile" >&2; exit 1; }
iverilog -g2012 -Wall -o "$OUT/kowgain_cal_reset_tb.vvp" -s kowgain_cal_reset_tb \
  $RTL tb/kowgain_cal_reset_tb.sv > "$OUT/compile_reset.log" 2>&1 || {
  cat "$OUT/compile_reset.log" >&2; echo "logic: the reset test does not compile" >&2; exit 1; }

# one figure line "NAME = N" from a log, exactly once, or the run fails
figure() {
  local log=$1 name=$2 n
  n=$(grep -c "^$name = " "$log" || true)
  [ "$n" = 1 ] || { echo "logic: $name printed $n times in $log" >&2; return 1; }
  grep "^$name = " "$log"
}

vvp -n "$OUT/kowgain_cal_tb.vvp" +outdir="$OUT" > "$OUT/bench.log" 2>&1 || {
  tail -n 20 "$OUT/bench.log" >&2; echo "logic: the bench's simulation failed" >&2; exit 1; }
grep -q '^kowgain_cal_tb: done' "$OUT/bench.log" || {
  tail -n 20 "$OUT/bench.log" >&2; echo "logic: the bench did not finish" >&2; exit 1; }
[ -f "$OUT/logic_failures.txt" ] || { echo "logic: no list of failing cases" >&2; exit 1; }
# the compiled bench (about 100 MB: one elaborated copy a case) is rebuilt in seconds: drop it
rm -f "$OUT/kowgain_cal_tb.vvp"

vvp -n "$OUT/kowgain_cal_reset_tb.vvp" > "$OUT/reset.log" 2>&1 || {
  tail -n 20 "$OUT/reset.log" >&2; echo "logic: the reset test's simulation failed" >&2; exit 1; }
grep -q '^kowgain_cal_reset_tb: done' "$OUT/reset.log" || {
  tail -n 20 "$OUT/reset.log" >&2; echo "logic: the reset test did not finish" >&2; exit 1; }

for name in cases capture_range_cases off_ideal range_edge_misses worst_err_lsb worst_gain_err_pct failures; do
  figure "$OUT/bench.log" "$name"
done
for name in reset_samples reset_wrong_values reset_unknowns; do
  figure "$OUT/reset.log" "$name"
done
nf=$(grep -c . "$OUT/logic_failures.txt" || true)
echo "logic: failing cases listed in $OUT/logic_failures.txt ($nf lines)"
grep '^unknown:\|^wrong reset' "$OUT/reset.log" | head -n 20 || true
