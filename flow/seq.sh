#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in openroad yosys make python3; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done

work=build/flow
log=$work/seq.log
mkdir -p "$work/runtime"
chmod 700 "$work/runtime"
export XDG_RUNTIME_DIR=$root/$work/runtime
export SEQ_ROOT=$root

# FLOW
# Every run starts clean, so no stage is reused from an older RTL.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
    NUM_CORES=2 > "$log" 2>&1; then
  echo "error: the flow failed, see $log" >&2
  tail -n 20 "$log" >&2
  exit 1
fi

# CLOCK GATE
# The resizer may swap or drop cells, and a different gate would leak in power-down.
results=$work/results/sky130hd/seq/base
if ! grep -q "^ *sky130_fd_sc_hd__and2b_1 clock_gate " "$results/6_final.v"; then
  echo "error: the final netlist has lost the and2b_1 clock gate" >&2
  exit 1
fi

# SLACK AT EACH CORNER
# Each corner is timed again on its own, with its Liberty alone, because one
# session with both corners can mix their latencies.
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  if ! SEQ_RESULTS=$results SEQ_LIB=$libs/sky130_fd_sc_hd__${corner#*:}.lib \
      openroad -exit -no_init flow/corner_slack.tcl > "$work/slack_$name.log" 2>&1; then
    echo "error: timing at the $name corner failed, see $work/slack_$name.log" >&2
    exit 1
  fi
done

# FIGURES
python3 - "$work" <<'PYTHON'
import glob
import json
import re
import sys

work = sys.argv[1]


def read_key(pattern, key):
    paths = glob.glob(f"{work}/logs/sky130hd/seq/*/{pattern}")
    if len(paths) != 1:
        sys.exit(f"error: expected one {pattern}, found {len(paths)}")
    with open(paths[0]) as handle:
        metrics = json.load(handle)
    if key not in metrics:
        sys.exit(f"error: {key} is missing from {paths[0]}")
    value = metrics[key]
    if not isinstance(value, (int, float)):
        sys.exit(f"error: {key} in {paths[0]} is {value!r}")
    return value


def read_slack(corner, kind):
    path = f"{work}/slack_{corner}.log"
    with open(path) as handle:
        found = re.findall(rf"^worst slack {kind} (\S+)$", handle.read(), re.M)
    if len(found) != 1:
        sys.exit(f"error: no single 'worst slack {kind}' line in {path}")
    return float(found[0])


setup = [read_key("6_report.json", "finish__timing__setup__ws")]
hold = [read_key("6_report.json", "finish__timing__hold__ws")]
for corner in ("slow", "fast"):
    setup.append(read_slack(corner, "max"))
    hold.append(read_slack(corner, "min"))

with open(f"{work}/figures.log", "w") as handle:
    handle.write(f"setup slack, both corners then slow and fast alone: {setup}\n")
    handle.write(f"hold slack, both corners then slow and fast alone: {hold}\n")

print(f"setup_slack_ns = {min(setup):g}")
print(f"hold_slack_ns = {min(hold):g}")
print(f"route_violations = {read_key('5_2_route.json', 'detailedroute__route__drc_errors'):d}")
PYTHON
