#!/usr/bin/env bash
# Stock OpenROAD flow of bagra_logic, then route violations and slack at the slow and fast corners.
# Usage: scripts/flow/run.sh [RTL files]   (default: the Makefile's RTL_LOGIC)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
flow_dir=$root/scripts/flow
work=$root/build/flow
cd "$root"

if [ $# -gt 0 ]; then
  rtl=("$@")
else
  read -r -a rtl <<< "$(sed -n 's/^RTL_LOGIC *:= *//p' Makefile)"
fi
[ ${#rtl[@]} -gt 0 ] || { echo "flow: no RTL files" >&2; exit 1; }
sources=()
for file in "${rtl[@]}"; do
  [ -r "$file" ] || { echo "flow: no file $file" >&2; exit 1; }
  sources+=("$(realpath "$file")")
done

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
libs=$platform/lib

fail() { echo "flow: $*" >&2; exit 1; }

# fresh run folder
rm -rf "$work"
mkdir -p "$work"
log=$work/flow.log
start=$(date +%s)

export BAGRA_FLOW=$flow_dir
export BAGRA_RTL="${sources[*]}"
flow_make() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 FLOW_VARIANT=base "$@" >> "$log" 2>&1
}

flow_make finish || fail "the flow stopped, see $log"

results=$work/results/ihp-sg13g2/bagra_logic/base
logs=$work/logs/ihp-sg13g2/bagra_logic/base
reports=$work/reports/ihp-sg13g2/bagra_logic/base

# The flow's KLayout deck on the final GDS, on one thread. The density rules are left out,
# because they hold for the whole chip after fill and a block this small misses them alone.
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd threads=1 -rd densityRules=false -r "$platform/drc/sg13g2_minimal.lydrc" >> "$log" 2>&1 \
  || fail "KLayout DRC failed, see $log"

# detailed-route violations from the router's metrics, rule violations from the report
route_violations=$(python3 - "$logs/5_2_route.json" "$reports/6_drc.lyrdb" <<'PY'
import json, sys
import xml.etree.ElementTree as tree

metrics = json.load(open(sys.argv[1]))
key = "detailedroute__route__drc_errors"
if key not in metrics:
    sys.exit(f"no {key} in {sys.argv[1]}")
items = tree.parse(sys.argv[2]).getroot().find("items")
if items is None:
    sys.exit(f"no items list in {sys.argv[2]}")
print(int(metrics[key]) + len(items.findall("item")))
PY
) || fail "violations not read"

# one corner at a time
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  report=$work/sta_$corner.log
  BAGRA_LIB=$lib BAGRA_NETLIST=$results/6_final.v BAGRA_SPEF=$results/6_final.spef \
    BAGRA_SDC=$flow_dir/constraint.sdc \
    sta -no_init -no_splash -exit "$flow_dir/sta.tcl" > "$report" 2>&1 \
    || fail "OpenSTA failed at the $corner corner, see $report"
  slack[$corner]=$(python3 - "$report" <<'PY'
import re, sys

# Only the asynchronous pins may lack port delays; any other warning or error is a fault.
allowed = {"input": {"en", "test_mode", "test_start", "scan_clk", "scan_en"},
           "output": {"en_analog", "scan_out"}}
figures = {}
listing = None
for line in open(sys.argv[1]):
    line = line.rstrip()
    missing = re.match(r"Warning: There (?:are \d+|is 1) (input|output) ports? missing set_\1_delay", line)
    if missing:
        listing = missing.group(1)
        continue
    if listing and line.startswith("  "):
        if line.strip() not in allowed[listing]:
            sys.exit(f"{line.strip()} has no {listing} delay")
        continue
    listing = None
    if line.startswith(("Warning", "Error")):
        sys.exit(line)
    figure = re.fullmatch(r"figure (\w+) (\S+)", line)
    if figure:
        figures[figure.group(1)] = float(figure.group(2))
if set(figures) != {"setup_slack_ns", "hold_slack_ns"}:
    sys.exit("setup or hold slack missing")
worst = min(figures.values())
if abs(worst) > 1e3:
    sys.exit("no constrained path")
print(f"{worst:.4f}")
PY
) || fail "slack at the $corner corner not read from $report"
done

echo "flow: $(( $(date +%s) - start )) s, log in $log" >&2
echo "route_violations = $route_violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
