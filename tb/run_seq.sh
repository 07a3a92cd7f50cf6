#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-build/seq/tb}
mkdir -p "$work"
log=$work/run_seq.log
: > "$log"

models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mapped=build/seq/seq_mapped.v
if [ ! -f "$mapped" ] || [ rtl/seq.sv -nt "$mapped" ]; then
  echo "error: $mapped is missing or older than rtl/seq.sv, run make seq" >&2
  exit 1
fi

# The kit's cell models run with zero delay, because the bench gives an output
# only 1 ns to follow its clock or PD edge.
gate_files=("$mapped" "$models/primitives.v" "$models/sky130_fd_sc_hd.v")
gate_defines=(-DFUNCTIONAL -DUNIT_DELAY=)

# Compiles and runs one testbench, and prints the value of its one figure line.
run() {
  local name=$1 figure=$2
  shift 2
  echo "=== $name" >> "$log"
  if ! iverilog -g2012 -o "$work/$name.vvp" "$@" >> "$log" 2>&1; then
    echo "error: $name does not compile, see $log" >&2
    return 1
  fi
  if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
    cat "$work/$name.log" >> "$log"
    echo "error: $name stopped with an error, see $work/$name.log" >&2
    return 1
  fi
  cat "$work/$name.log" >> "$log"
  local lines
  lines=$(grep -E "^$figure = [0-9]+$" "$work/$name.log" || true)
  if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
    echo "error: $name printed no single '$figure = N' line, see $work/$name.log" >&2
    return 1
  fi
  echo "${lines##* }"
}

# BENCH
bench_rtl=$(run bench_rtl failures tb/seq_tb.sv tb/filter_settling.sv rtl/seq.sv)
bench_gates=$(run bench_gates failures "${gate_defines[@]}" tb/seq_tb.sv tb/filter_settling.sv \
  "${gate_files[@]}")

# RESET TEST
reset_rtl=$(run reset_rtl unknown_outputs tb/seq_reset_tb.sv rtl/seq.sv)
reset_gates=$(run reset_gates unknown_outputs "${gate_defines[@]}" tb/seq_reset_tb.sv "${gate_files[@]}")

{
  echo "bench: $bench_rtl failures on the RTL, $bench_gates on the mapped netlist"
  echo "reset: $reset_rtl unknown outputs on the RTL, $reset_gates on the mapped netlist"
} >> "$log"
echo "failures = $((bench_rtl + bench_gates))"
echo "unknown_outputs = $((reset_rtl + reset_gates))"
