#!/usr/bin/env bash
# ============================================================================
# flow.sh : conversion logic through the kit's stock OpenROAD flow, with its
# final figures: route violations, worst slacks over the slow and fast
# corners with the 5% derate, power and energy, cells and core area
# ============================================================================
set -euo pipefail
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
res=$out/results/ihp-sg13g2/paucap_ctrl/base
logs=$out/logs/ihp-sg13g2/paucap_ctrl/base

# 15 minutes for the flow, 5 for the report; a time-out fails the bench
timeout 900 bash flow/flow.sh "$out"

# switching activity for the power report: the routed netlist, with the kit's
# cell models, converts an 8 pF sensor on the model of the core (drawn values);
# every conversion must read 500, as the RTL does
points=20
args=()
for ((k = 0; k < points; k++)); do args+=("+cs$k=8e-12"); done
iverilog -g2012 -DFUNCTIONAL -o "$out/activity.vvp" -s model_run -s activity \
  tb/model_run.sv model/paucap_model.sv "$res/6_final.v" \
  "$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v" flow/activity.sv \
  > "$out/activity_build.log" 2>&1
rm -f "$out/activity.vcd" "$out/activity.txt"
params=$(pwd)/model/nominal.params
(cd "$out" && timeout 300 vvp -n activity.vvp +params="$params" \
  +out=activity.txt +median=1 +points=$points "${args[@]}") > "$out/activity.log" 2>&1
good=$(grep -c '^point [0-9]* 8e-12 500$' "$out/activity.txt" || true)
if [ "$good" -ne "$points" ] || [ ! -s "$out/activity.vcd" ]; then
  echo "flow.sh: the routed netlist read $good of $points conversions right, or wrote no activity" >&2
  exit 1
fi

RESULTS=$res ACTIVITY=$out/activity.vcd timeout 300 openroad -exit -no_init -threads 1 flow/report.tcl \
  > "$out/report.log" 2>&1

python3 - "$out/report.log" "$logs/5_2_route.json" "$logs/6_report.json" <<'EOF_PY'
import json, re, sys
log = open(sys.argv[1]).read()
route = json.load(open(sys.argv[2]))
final = json.load(open(sys.argv[3]))

def slack(corner, side):
    m = re.search(rf"^slack {corner} {side} = (-?[0-9.]+)$", log, re.M)
    if not m:
        sys.exit(f"no {side} slack at {corner} in the report")
    return float(m.group(1))

def metric(data, key):
    value = data.get(key)
    if not isinstance(value, (int, float)):
        sys.exit(f"no {key} in the flow's metrics")
    return value

# total power at the kit's typical Liberty (1.2 V, 25 C), with the switching
# activity of ten conversions of the routed netlist
m = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", log, re.M)
if not m:
    sys.exit("no total power in the report")
power_uw = float(m.group(1)) * 1e6

figures = [
    ("route_violations", int(metric(route, "detailedroute__route__drc_errors"))),
    ("setup_slack_ns", min(slack(c, "max") for c in ("slow", "fast"))),
    ("hold_slack_ns", min(slack(c, "min") for c in ("slow", "fast"))),
    ("logic_power_uw", round(power_uw, 3)),
    # a conversion is 16 clocks of 1 us
    ("logic_energy_nj", round(power_uw * 16e-6 * 1e3, 5)),
    ("cell_count", int(metric(final, "finish__design__instance__count__stdcell"))),
    ("core_area_um2", round(metric(final, "finish__design__core__area"), 1)),
]
for name, value in figures:
    print(f"{name} = {value}")
EOF_PY
