#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
: "${FLOW_HOME:?is not set: it names the stock OpenROAD flow}"

rm -rf "$work"
mkdir -p "$work/home"
export HOME=$work/home

# FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: failed, log in $work/flow.log" >&2
    exit 1
fi

# FIGURES
# Slacks are the final report's worst over both corners, on extracted parasitics with the
# SDC's derates. pdig_uw is the fast corner's total (1.32 V, -40 C, the highest), at
# OpenSTA's default activity: inputs toggle in one clock of ten, propagated to the registers.
python3 - "$work/logs/ihp-sg13g2/fincat_ctrl/base" "$work/reports/ihp-sg13g2/fincat_ctrl/base" <<'PY'
import json, math, re, sys

logs, reports = sys.argv[1:]
route = json.load(open(f"{logs}/5_2_route.json"))
final = json.load(open(f"{logs}/6_report.json"))
power = re.search(r"^Corner: fast\n(?:.*\n)*?Total +(\S+) +(\S+) +(\S+) +(\S+)",
                  open(f"{reports}/6_finish.rpt").read(), re.M)
if power is None:
    sys.exit("flow: no fast-corner power in 6_finish.rpt")

figures = [
    ("setup_slack_ns", final.get("finish__timing__setup__ws"), "{:.3f}"),
    ("hold_slack_ns", final.get("finish__timing__hold__ws"), "{:.3f}"),
    ("route_violations", route.get("detailedroute__route__drc_errors"), "{:.0f}"),
    ("pdig_uw", float(power.group(4)) * 1e6, "{:.1f}"),
    ("cells", final.get("finish__design__instance__count__stdcell"), "{:.0f}"),
]
for name, value, form in figures:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"flow: {name} not found in the reports")
for name, value, form in figures:
    print(f"{name} = {form.format(value)}")
PY
