#!/usr/bin/env bash
# flow/run.sh: the calibration logic (rtl/kowgain_cal.sv) through the kit's stock OpenROAD flow
# (ORFS at $FLOW_HOME, platform ihp-sg13g2) with flow/config.mk and flow/constraint.sdc:
# synthesis, floorplan, placement, clock tree, global and detailed routing, final (fill, GDS),
# then OpenSTA on the routed database with the kit's RC corners (flow/report.tcl). The flow's `make lvs` is left out (it fails as installed); DRC and LVS of a
# drawn block are signoff's.
# Prints, for the command bench "flow" of signoff/kowgain.toml:
#   setup_slack_ns   worst setup slack over the slow and fast corners after routing (derated)
#   hold_slack_ns    worst hold slack over the same
#   route_violations violations in the detailed route's DRC report (5_route_drc.rpt)
# Each figure only once measured; any failure (a tool, a missing report or value) exits non-zero.
# Run from the project's root; everything is written under build/flow/ (relative paths, so a
# copy of the project writes into its own build/). Two threads (NUM_CORES=2).
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME is not set (the ORFS flow directory)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys openroad klayout make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile under $FLOW_HOME" >&2; exit 1; }
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "flow: ORFS has no ihp-sg13g2 platform" >&2; exit 1; }
LIBDIR="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
SLOW_LIB="$LIBDIR/sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB="$LIBDIR/sg13g2_stdcell_fast_1p32V_m40C.lib"
for f in "$SLOW_LIB" "$FAST_LIB"; do
  [ -f "$f" ] || { echo "flow: Liberty $f is missing" >&2; exit 1; }
done
# the kit's OpenRCX rules at its RC corners (max with slow, min with fast)
RCX_DIR="$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx"
for rc in max min; do
  [ -f "$RCX_DIR/ihp-sg13g2.$rc.magic.rules" ] || {
    echo "flow: OpenRCX rules $RCX_DIR/ihp-sg13g2.$rc.magic.rules are missing" >&2; exit 1; }
done

WORK=build/flow
RES=$WORK/results/ihp-sg13g2/kowgain_cal/base
REP=$WORK/reports/ihp-sg13g2/kowgain_cal/base
LOGS=$WORK/logs/ihp-sg13g2/kowgain_cal/base
# every run from scratch: the figures belong to this RTL and these settings
rm -rf "$WORK/results" "$WORK/logs" "$WORK/reports" "$WORK/objects"
mkdir -p "$WORK"

start=$(date +%s)
# the stock flow to its final stage; `make` runs in the project's root so that relative paths hold
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$WORK" \
      FLOW_HOME="$FLOW_HOME" NUM_CORES=2 \
      OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
      finish > "$WORK/flow.log" 2>&1; then
  tail -n 40 "$WORK/flow.log" >&2
  echo "flow: the ORFS flow failed (log $WORK/flow.log)" >&2
  exit 1
fi
echo "flow: ORFS finish took $(( $(date +%s) - start )) s wall (log $WORK/flow.log)"

for f in 6_final.odb 6_final.gds; do
  [ -s "$RES/$f" ] || { echo "flow: $RES/$f is missing" >&2; exit 1; }
done

# timing after routing at both corners, each with its own RC extraction and the SDC's derate
FLOW_RESULTS="$RES" FLOW_REPORTS="$REP" FLOW_SDC=flow/constraint.sdc FLOW_RCX_DIR="$RCX_DIR" \
  SLOW_LIB="$SLOW_LIB" FAST_LIB="$FAST_LIB" \
  openroad -no_init -exit -threads 2 flow/report.tcl > "$WORK/timing.log" 2>&1 || {
  tail -n 20 "$WORK/timing.log" >&2; echo "flow: the timing report failed" >&2; exit 1; }
grep -q '^electrical_done' "$WORK/timing.log" || {
  echo "flow: the timing report stopped early ($WORK/timing.log)" >&2; exit 1; }
# slew, capacitance and fanout: report_check_types lists violators only, so nothing may stand
# between its two markers
viol_el=$(sed -n '/^electrical violators:/,/^electrical_done/p' "$WORK/timing.log" | grep -vc '^electrical\|^ *$' || true)
[ "$viol_el" = 0 ] || {
  sed -n '/^electrical violators:/,/^electrical_done/p' "$WORK/timing.log" >&2
  echo "flow: slew, capacitance or fanout violations after routing" >&2; exit 1; }
# "worst slack max X" and "worst slack min X" from report_worst_slack (over both corners)
setup=$(awk '$1=="worst" && $2=="slack" && $3=="max" {print $4}' "$WORK/timing.log")
hold=$(awk '$1=="worst" && $2=="slack" && $3=="min" {print $4}' "$WORK/timing.log")
num='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
[[ "$setup" =~ $num ]] || { echo "flow: no setup slack in $WORK/timing.log" >&2; exit 1; }
[[ "$hold" =~ $num ]] || { echo "flow: no hold slack in $WORK/timing.log" >&2; exit 1; }

# violations left by the detailed router: its DRC report lists one "violation type:" a violation
drc="$REP/5_route_drc.rpt"
[ -f "$drc" ] || { echo "flow: the detailed route's DRC report $drc is missing" >&2; exit 1; }
viol=$(grep -c 'violation type' "$drc" || true)
# the router's own count in its log must agree
grep -q 'Number of violations' "$LOGS/5_2_route.log" || {
  echo "flow: no violation count in $LOGS/5_2_route.log" >&2; exit 1; }
last=$(grep 'Number of violations' "$LOGS/5_2_route.log" | tail -n 1 | sed -E 's/.*= *([0-9]+)\.?.*/\1/')
[ "$last" = "$viol" ] || {
  echo "flow: the router's last count ($last) differs from its report ($viol)" >&2; exit 1; }

# each corner's own worst slack (report_checks -format end, every path group): the worst over
# both corners must be the one that report_worst_slack gave
declare -A worst
for c in slow fast; do
  for k in setup hold; do
    rpt="$REP/kowgain_${k}_$c.rpt"
    [ -s "$rpt" ] || { echo "flow: $rpt is missing" >&2; exit 1; }
    w=$(awk '/\((MET|VIOLATED)\)$/ {v = $(NF-1); if (n == 0 || v < m) m = v; n++}
             END {if (n) print m}' "$rpt")
    [[ "$w" =~ $num ]] || { echo "flow: no slack in $rpt" >&2; exit 1; }
    worst[$k.$c]=$w
    echo "flow: worst $k slack at $c: $w ns"
  done
done
for k in setup hold; do
  [ "$k" = setup ] && all=$setup || all=$hold
  awk -v a="$all" -v s="${worst[$k.slow]}" -v f="${worst[$k.fast]}" \
      'BEGIN {m = (s < f) ? s : f; d = a - m; if (d < 0) d = -d; exit !(d <= 0.006)}' || {
    echo "flow: worst $k slack $all is not the worst of slow ${worst[$k.slow]} and fast ${worst[$k.fast]}" >&2
    exit 1; }
done
if [ -n "${SIGNOFF_DIR:-}" ]; then
  cp "$WORK/flow.log" "$WORK/timing.log" "$drc" "$REP"/kowgain_*.rpt "$SIGNOFF_DIR"/
fi
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $viol"
