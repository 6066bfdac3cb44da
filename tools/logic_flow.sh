#!/usr/bin/env bash
# Usage: tools/logic_flow.sh
# Runs range_ctrl through the stock OpenROAD flow (make flow, incremental) and prints the
# worst slacks over its slow and fast corners and the count of routing and DRC violations.
set -euo pipefail
cd "$(dirname "$0")/.."
run_dir=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run_dir"

if ! make flow > "$run_dir/logic_flow.log" 2>&1; then
  echo "logic_flow: make flow failed" >&2
  tail -30 "$run_dir/logic_flow.log" >&2
  exit 1
fi

python3 - <<'PYTHON'
import json
import pathlib
import re
import sys

logs = pathlib.Path("build/flow/logs/ihp-sg13g2/range_ctrl/base")
reports = pathlib.Path("build/flow/reports/ihp-sg13g2/range_ctrl/base")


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


# TIMING, WORST OVER THE SLOW AND FAST CORNERS
finish_log = (logs / "6_report.log").read_text()
for corner in ("slow", "fast"):
    if f"read_liberty -corner {corner} " not in finish_log:
        sys.exit(f"logic_flow: the final report did not load the {corner} corner")
setup = metric("6_report.json", "finish__timing__setup__ws")
hold = metric("6_report.json", "finish__timing__hold__ws")

# ROUTING AND DRC
routing = metric("5_2_route.json", "detailedroute__route__drc_errors")
antenna = metric("5_2_route.json", "detailedroute__antenna__violating__nets")
drc = count(reports / "6_drc_count.rpt")
density = len(re.findall(r"<value>", (reports / "6_drc_density.lyrdb").read_text()))

# SIZE
cells = metric("6_report.json", "finish__design__instance__count__stdcell")
area = metric("6_report.json", "finish__design__instance__area__stdcell")

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"route_violations = {int(routing + antenna + drc)}")
print(f"density_items = {density}")
print(f"cell_count = {int(cells)}")
print(f"cell_area_um2 = {area:.1f}")
PYTHON
