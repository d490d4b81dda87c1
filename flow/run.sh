#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow/run}/orfs
flow_home=${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}

rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# synthesis to final report, two cores
start=$SECONDS
if ! timeout 560 make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the ORFS run failed or timed out, see $work/flow.log" >&2
    exit 1
fi
echo "flow: ORFS took $((SECONDS - start)) s" >&2

# figures from the metrics
python3 - "$work/logs/ihp-sg13g2/sar_ctrl/base" <<'PYTHON'
import json
import math
import sys
from pathlib import Path

logs = Path(sys.argv[1])
wanted = [
    ("6_report.json", "finish__timing__setup__ws", "setup_slack_ns"),
    ("6_report.json", "finish__timing__hold__ws", "hold_slack_ns"),
    ("5_2_route.json", "detailedroute__route__drc_errors", "route_violations"),
]
figures = {}
for report, key, name in wanted:
    path = logs / report
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"flow: cannot read {path}: {error}")
    if key not in metrics:
        sys.exit(f"flow: {path} has no {key}")
    try:
        value = float(metrics[key])
    except (TypeError, ValueError):
        sys.exit(f"flow: {key} in {path} is {metrics[key]!r}, not a number")
    if not math.isfinite(value):
        sys.exit(f"flow: {key} in {path} is {value}")
    figures[name] = value
for name, value in figures.items():
    print(f"{name} = {value:.4g}" if name.endswith("_ns") else f"{name} = {value:.0f}")
PYTHON
