#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# trim_flow.sh  stock OpenROAD flow of trim_ctrl
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

run=$(realpath -m "$SIGNOFF_DIR")/trim_flow
case "$run/" in
  "$(realpath "$FLOW_HOME")"/*) echo "trim_flow: run folder inside FLOW_HOME" >&2; exit 1 ;;
  "$root"/build/*)              ;;
  "$root"/*)                    echo "trim_flow: run folder inside the project sources" >&2; exit 1 ;;
esac

# ---------------------------------------------------------------- design copy
rm -rf "$run"
mkdir -p "$run/design"
cp "$root"/flow/trim_ctrl/{config.mk,constraint.sdc,make_tracks.tcl,fastroute.tcl} "$run/design/"
cp "$root"/logic/trim_ctrl.sv "$run/design/"

# ---------------------------------------------------------------- flow
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$run/design/config.mk" WORK_HOME="$run" > "$run/flow.log" 2>&1; then
  tail -n 40 "$run/flow.log" >&2
  echo "trim_flow: the flow failed, see $run/flow.log" >&2
  exit 1
fi

# ---------------------------------------------------------------- figures
python3 - "$run" <<'PYTHON'
import json
import re
import sys
from pathlib import Path

run = Path(sys.argv[1])
logs = run / "logs" / "ihp-sg13g2" / "trim_ctrl" / "base"
results = run / "results" / "ihp-sg13g2" / "trim_ctrl" / "base"


def text(path):
    if not path.is_file():
        sys.exit(f"trim_flow: no {path}")
    return path.read_text()


def metric(name, key):
    path = logs / name
    values = json.loads(text(path))
    if key not in values:
        sys.exit(f"trim_flow: no {key} in {path}")
    return float(values[key])


# the final timing must have both corners loaded and the derates read
report = text(logs / "6_report.log")
for corner in ("slow", "fast"):
    if not re.search(rf"^read_liberty -corner {corner} ", report, re.MULTILINE):
        sys.exit(f"trim_flow: the final report has no {corner} corner")
sdc = text(results / "6_final.sdc")
for derate in ("-early 0.95", "-late 1.05"):
    if not re.search(rf"^set_timing_derate {re.escape(derate)}", sdc, re.MULTILINE):
        sys.exit(f"trim_flow: no derate {derate} in {results / '6_final.sdc'}")

setup = metric("6_report.json", "finish__timing__setup__ws")
hold = metric("6_report.json", "finish__timing__hold__ws")
violations = metric("5_2_route.json", "detailedroute__route__drc_errors")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"route_violations = {violations:.0f}")
PYTHON
