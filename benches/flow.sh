#!/usr/bin/env bash
# Flow bench: the logic through the stock ORFS flow, then routing violations and slack at its two corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow_bench}
mkdir -p "$work"
cd "$root"

flow=$work/flow
results=$flow/results/ihp-sg13g2/ascycle_logic/base
logs=$flow/logs/ihp-sg13g2/ascycle_logic/base
lib=${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2/lib
corners=(slow_1p08V_125C fast_1p32V_m40C)

# figure NAME FILE: the value printed as "NAME = X", or a failure
figure() {
    local value
    value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$2" | tail -n 1)
    if [[ -z $value ]]; then
        echo "flow.sh: no $1 in $2" >&2
        exit 1
    fi
    echo "$value"
}

# worst NAME: the least value of NAME over the corners
worst() {
    local least= value
    for corner in "${corners[@]}"; do
        value=$(figure "$1" "$work/slack_$corner.log") || exit 1
        least=$(awk -v a="${least:-$value}" -v b="$value" 'BEGIN { print (a + 0 < b + 0) ? a : b }')
    done
    echo "$least"
}

rm -rf "$flow"
make --no-print-directory flow FLOW_WORK="$flow" > "$work/make.log" 2>&1 \
    || { tail -n 40 "$work/make.log" >&2; exit 1; }

# Detailed routing's DRC markers and antenna-violating nets count alike.
python3 - "$logs/5_2_route.json" > "$work/route.txt" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
print("route_violations =", sum(int(metrics[key]) for key in keys))
PY

# one corner per session
for corner in "${corners[@]}"; do
    FLOW_RESULTS=$results FLOW_LIBERTY=$lib/sg13g2_stdcell_$corner.lib FLOW_SDC=$root/flow/constraint.sdc \
        openroad -no_init -exit flow/slack.tcl > "$work/slack_$corner.log" 2>&1 \
        || { tail -n 20 "$work/slack_$corner.log" >&2; exit 1; }
done

route=$(figure route_violations "$work/route.txt")
setup=$(worst setup_slack_ns)
hold=$(worst hold_slack_ns)

echo "route_violations = $route"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
