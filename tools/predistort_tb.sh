#!/usr/bin/env bash
# Usage: tools/predistort_tb.sh [GATE_NETLIST | --flow]
# Runs tb/predistort_tb.sv in Icarus around predistort (the RTL, or a gate netlist of it with
# the kit's cell models), in $SIGNOFF_DIR, and prints its figures. --flow takes the routed
# netlist of the stock flow, made first if it is out of date.
set -euo pipefail
cd "$(dirname "$0")/.."
run_dir=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
mkdir -p "$run_dir"

# ROUTED NETLIST
# signoff may start this bench beside the flow's own, so both take the flow's lock.
netlist=${1:-}
if [ "$netlist" = --flow ]; then
  netlist=build/predistort_flow/results/ihp-sg13g2/predistort/base/6_final.v
  mkdir -p build
  if ! flock build/predistort_flow.lock make predistort_netlist > "$run_dir/flow.log" 2>&1; then
    echo "predistort_tb: make predistort_netlist failed" >&2
    tail -30 "$run_dir/flow.log" >&2
    exit 1
  fi
fi

# DESIGN SOURCES
if [ -n "$netlist" ]; then
  if [ ! -f "$netlist" ]; then
    echo "predistort_tb: no gate netlist $netlist" >&2
    exit 1
  fi
  cells=${PDK_ROOT:?}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
  design=("$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
else
  design=(rtl/predistort.sv)
fi

# COMPILE
# The bench takes its expected reset contents from rtl/predistort_tables.svh.
if ! iverilog -g2012 -I rtl -s predistort_tb -o "$run_dir/predistort_tb.vvp" \
    "${design[@]}" tb/predistort_tb.sv > "$run_dir/compile.log" 2>&1; then
  echo "predistort_tb: compile failed" >&2
  cat "$run_dir/compile.log" >&2
  exit 1
fi

# RUN
if ! vvp -n "$run_dir/predistort_tb.vvp" > "$run_dir/figures.txt" 2> "$run_dir/predistort_tb.log"; then
  echo "predistort_tb: simulation failed" >&2
  tail -20 "$run_dir/predistort_tb.log" >&2
  exit 1
fi

# FIGURES
grep '^FAIL' "$run_dir/predistort_tb.log" >&2 || true
for figure in failures unknown_outputs latency_clocks samples_checked writes_checked; do
  if ! grep -Eq "^$figure = [0-9]+$" "$run_dir/figures.txt"; then
    echo "predistort_tb: no figure $figure" >&2
    exit 1
  fi
done
grep -E '^[a-z_]+ = [0-9.eE+-]+$' "$run_dir/figures.txt"

# CPU TIME
# user and system time of every process this script has waited for
# (times runs in this shell, since in a pipeline it would report a fresh subshell's)
times > "$run_dir/times.txt"
awk 'NR == 2 { total = 0; for (k = 1; k <= 2; k++) { split($k, part, /[ms]/); total += 60 * part[1] + part[2] }
  printf "cpu_s = %.1f\n", total }' "$run_dir/times.txt"
