#!/usr/bin/env bash
# Usage: tools/logic_flow.sh [range_ctrl | predistort]
# Runs a logic block through the stock OpenROAD flow (make flow or make predistort_flow,
# incremental) and prints the worst slacks over its slow and fast corners, the count of
# routing and DRC violations, its size and, for predistort, its power. range_ctrl is the default.
set -euo pipefail
cd "$(dirname "$0")/.."
design=${1:-range_ctrl}
# The predistorter's gate bench runs its flow too (tools/predistort_tb.sh --flow), so both
# take a lock, since signoff may start them at once.
case "$design" in
  range_ctrl) target=flow; work=build/flow; lock=() ;;
  predistort) target=predistort_flow; work=build/predistort_flow; lock=(flock build/predistort_flow.lock) ;;
  *) echo "logic_flow: unknown design $design" >&2; exit 1 ;;
esac
run_dir=${SIGNOFF_DIR:-$work}
mkdir -p "$run_dir" build

if ! "${lock[@]}" make "$target" > "$run_dir/logic_flow.log" 2>&1; then
  echo "logic_flow: make $target failed" >&2
  tail -30 "$run_dir/logic_flow.log" >&2
  exit 1
fi

python3 - "$design" "$work" <<'PYTHON'
import json
import pathlib
import re
import sys

design, work = sys.argv[1:3]
logs = pathlib.Path(work, "logs/ihp-sg13g2", design, "base")
reports = pathlib.Path(work, "reports/ihp-sg13g2", design, "base")
results = pathlib.Path(work, "results/ihp-sg13g2", design, "base")


def metric(file_name, key):
    path = logs / file_name
    try:
        value = json.loads(path.read_text())[key]
        return float(value)
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"logic_flow: no {key} in {path}: {error}")


def count(path):
    try:
        text = path.read_text().strip()
    except OSError as error:
        sys.exit(f"logic_flow: {error}")
    if not re.fullmatch(r"\d+", text):
        sys.exit(f"logic_flow: {path} holds no count")
    return int(text)


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        sys.exit(f"logic_flow: {error}")


def total_power_w(report, corner):
    """Total of the final report's report_power table for one corner, in watts."""
    section = report.split("finish report_power", 1)
    if len(section) != 2:
        sys.exit("logic_flow: the final report has no report_power section")
    table = re.search(rf"^Corner: {corner}\n(.*?)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                      section[1], re.MULTILINE | re.DOTALL)
    if table is None:
        sys.exit(f"logic_flow: no power total for the {corner} corner in the final report")
    try:
        return float(table.group(5))
    except ValueError:
        sys.exit(f"logic_flow: unreadable power total for the {corner} corner: {table.group(5)}")


# TIMING, WORST OVER THE SLOW AND FAST CORNERS
finish_log = read(logs / "6_report.log")
for corner in ("slow", "fast"):
    if f"read_liberty -corner {corner} " not in finish_log:
        sys.exit(f"logic_flow: the final report did not load the {corner} corner")
setup = metric("6_report.json", "finish__timing__setup__ws")
hold = metric("6_report.json", "finish__timing__hold__ws")

# ROUTING AND DRC
routing = metric("5_2_route.json", "detailedroute__route__drc_errors")
antenna = metric("5_2_route.json", "detailedroute__antenna__violating__nets")
drc = count(reports / "6_drc_count.rpt")
density = len(re.findall(r"<value>", read(reports / "6_drc_density.lyrdb")))

# SIZE
cells = metric("6_report.json", "finish__design__instance__count__stdcell")
area = metric("6_report.json", "finish__design__instance__area__stdcell")

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"route_violations = {int(routing + antenna + drc)}")
print(f"density_items = {density}")
print(f"cell_count = {int(cells)}")
print(f"cell_area_um2 = {area:.1f}")

# POWER
# From the routed block's final report (reports/.../6_finish.rpt, section "finish report_power"),
# vectorless with OpenSTA's default activity on the inputs, at the SDC's 61.44 MHz clock.
# power_mw is the fast corner (1.32 V, -40 C), the higher of the two, and power_slow_mw the slow
# corner (1.08 V, 125 C). The JSON metric holds only the last corner reported, so it is not used.
if design == "predistort":
    sdc = read(results / "6_final.sdc")
    period = re.search(r"create_clock\s.*-period\s+([0-9.]+)", sdc)
    if period is None or abs(float(period.group(1)) - 16.276) > 0.001:
        sys.exit("logic_flow: the final SDC does not clock predistort at 16.276 ns")
    report = read(reports / "6_finish.rpt")
    print(f"power_mw = {1e3 * total_power_w(report, 'fast'):.3g}")
    print(f"power_slow_mw = {1e3 * total_power_w(report, 'slow'):.3g}")
PYTHON

# CPU TIME
# user and system time of every process this script has waited for
# (times runs in this shell, since in a pipeline it would report a fresh subshell's)
times > "$run_dir/times.txt"
awk 'NR == 2 { total = 0; for (k = 1; k <= 2; k++) { split($k, part, /[ms]/); total += 60 * part[1] + part[2] }
  printf "cpu_s = %.1f\n", total }' "$run_dir/times.txt"
