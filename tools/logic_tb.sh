#!/usr/bin/env bash
# Usage: tools/logic_tb.sh [GATE_NETLIST]
# Runs tb/logic_tb.sv in Icarus around range_ctrl (the RTL, or a gate netlist of it with
# the kit's cell models) and the real-number model, in $SIGNOFF_DIR, and prints its figures.
set -euo pipefail
cd "$(dirname "$0")/.."
run_dir=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
mkdir -p "$run_dir"

# DESIGN SOURCES
if [ $# -gt 0 ]; then
  cells=${PDK_ROOT:?}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
  design=("$1" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
else
  design=(rtl/range_ctrl.sv)
fi

# COMPILE
if ! iverilog -g2012 -s logic_tb -o "$run_dir/logic_tb.vvp" \
    "${design[@]}" model/cupric_polar.sv tb/logic_tb.sv > "$run_dir/compile.log" 2>&1; then
  echo "logic_tb: compile failed" >&2
  cat "$run_dir/compile.log" >&2
  exit 1
fi

# RUN
if ! vvp -n "$run_dir/logic_tb.vvp" +model_tables=model/tables_tt.txt \
    > "$run_dir/figures.txt" 2> "$run_dir/logic_tb.log"; then
  echo "logic_tb: simulation failed" >&2
  tail -20 "$run_dir/logic_tb.log" >&2
  exit 1
fi

# FIGURES
for figure in failures unknown_outputs low_vdrain_max_v; do
  if ! grep -Eq "^$figure = [0-9.]+$" "$run_dir/figures.txt"; then
    echo "logic_tb: no figure $figure" >&2
    exit 1
  fi
done
grep -E '^[a-z_]+ = [0-9.eE+-]+$' "$run_dir/figures.txt"
grep '^FAIL' "$run_dir/logic_tb.log" >&2 || true

# CPU TIME
# user and system time of every process this script has waited for
# (times runs in this shell, since in a pipeline it would report a fresh subshell's)
times > "$run_dir/times.txt"
awk 'NR == 2 { total = 0; for (k = 1; k <= 2; k++) { split($k, part, /[ms]/); total += 60 * part[1] + part[2] }
  printf "cpu_s = %.1f\n", total }' "$run_dir/times.txt"
