#!/usr/bin/env bash
# clotiq_encoder through the stock OpenROAD flow, with its slacks and route markers
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export CLOTIQ_ROOT=$root
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1 || {
  tail -40 "$work/flow.log"
  exit 1
}

# figures
metrics=$work/logs/sky130hd/clotiq_encoder/base
python3 - "$metrics" <<'PY'
import json, pathlib, sys

logs = pathlib.Path(sys.argv[1])
figures = {}
for name in ("5_2_route.json", "6_report.json"):
    figures.update(json.loads((logs / name).read_text()))

print(f"setup_slack_ns = {figures['finish__timing__setup__ws']:.3f}")
print(f"hold_slack_ns = {figures['finish__timing__hold__ws']:.3f}")
print(f"route_violations = {figures['detailedroute__route__drc_errors']}")
PY
